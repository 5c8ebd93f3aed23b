* out_buf, behavioural: a quiet load; the bench reads the output's spectrum from dco_phase itself
.subckt out_buf ck ckb gate_en rst_n clk_out gate_on vpwr vgnd
rout clk_out vgnd 1meg
egate gate_on vgnd gate_en vgnd 1
.ends out_buf
