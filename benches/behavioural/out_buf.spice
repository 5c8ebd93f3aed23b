* out_buf, represented by its input load measured at the corner
* clk_out and gate_on rest low through a minimum NMOS each, so the port's load has a DC path
.subckt out_buf ck ckb gate_en rst_n clk_out gate_on vpwr vgnd
cin_ck ck vgnd @C_CK@
cin_ckb ckb vgnd @C_CKB@
xpull_out clk_out vpwr vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xpull_gate gate_on vpwr vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends out_buf
