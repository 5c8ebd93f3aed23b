* level_restore, behavioural
.subckt level_restore ph_p ph_n ck ckb vpwr vgnd
bck cki vgnd v={vdd}*(0.5 + 0.5*tanh(30*(v(ph_p)-v(ph_n))))
bckb ckbi vgnd v={vdd}*(0.5 - 0.5*tanh(30*(v(ph_p)-v(ph_n))))
rck cki ck 1k
rckb ckbi ckb 1k
cck ck vgnd 10f
cckb ckb vgnd 10f
.ends level_restore
