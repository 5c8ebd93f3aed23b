* out_buf, behavioural: clk_out follows ck
.subckt out_buf ck ckb gate_en rst_n clk_out gate_on vpwr vgnd
bout outi vgnd v={vdd}*(0.5 + 0.5*tanh(30*(v(ck)-v(ckb))/{vdd}))*(v(gate_en)/{vdd})
rout outi clk_out 200
cout clk_out vgnd 250f
egate gate_on vgnd gate_en vgnd 1
.ends out_buf
