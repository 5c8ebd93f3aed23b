* level_restore, behavioural: the ring stand-in's output stage, ck held low and ckb high
.subckt level_restore ph_p ph_n ck ckb vpwr vgnd
cinp ph_p vgnd 5f
cinn ph_n vgnd 5f
* output devices' on-resistance
rck ck vgnd 2k
rckb ckb vpwr 2k
.ends level_restore
