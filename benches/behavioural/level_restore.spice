* level_restore, behavioural: a light load on the ring phases
.subckt level_restore ph_p ph_n ck ckb vpwr vgnd
cinp ph_p vgnd 5f
cinn ph_n vgnd 5f
rck ck vgnd 1meg
rckb ckb vgnd 1meg
.ends level_restore
