* div_prog, behavioural: fb, clk_div and ck_sd from the DCO phase; fixed /16, clk_div half a period after fb
.global dco_phase
.subckt div_prog ck n0 n1 n2 n3 n4 rst_n win fb clk_div ck_sd cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9 vpwr vgnd
.param delay_cycles=0.06
bfb fbi vgnd v={vdd}*(0.5 + 0.5*tanh(150*sin(6.283185307*(v(dco_phase)-{delay_cycles})/16)))
bdiv divi vgnd v={vdd}*(0.5 - 0.5*tanh(150*sin(6.283185307*(v(dco_phase)-{delay_cycles})/16)))
bsd sdi vgnd v={vdd}*(0.5 + 0.5*tanh(40*sin(6.283185307*(v(dco_phase)-{delay_cycles})/4)))
rfb fbi fb 1k
rdiv divi clk_div 1k
rsd sdi ck_sd 1k
cfb fb vgnd 10f
cdiv clk_div vgnd 10f
csd ck_sd vgnd 10f
rc0 cnt0 vgnd 1meg
rc1 cnt1 vgnd 1meg
rc2 cnt2 vgnd 1meg
rc3 cnt3 vgnd 1meg
rc4 cnt4 vgnd 1meg
rc5 cnt5 vgnd 1meg
rc6 cnt6 vgnd 1meg
rc7 cnt7 vgnd 1meg
rc8 cnt8 vgnd 1meg
rc9 cnt9 vgnd 1meg
.ends div_prog
