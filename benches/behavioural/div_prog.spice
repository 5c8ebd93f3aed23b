* div_prog, behavioural: fb, clk_div and ck_sd from the DCO phase, the ratio from n0..n4
* delays in ck periods fitted to div_prog at the corner: fb after its ck edge, clk_div and ck_sd after fb
.global dco_phase
.subckt div_prog ck n0 n1 n2 n3 n4 rst_n win fb clk_div ck_sd cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9 vpwr vgnd
.param fb_ck=@FB_CK@ clk_div_ck=@CLK_DIV_CK@ ck_sd_ck=@CK_SD_CK@
bratio ratio vgnd v=max(u(v(n0)-{vdd/2}) + 2*u(v(n1)-{vdd/2}) + 4*u(v(n2)-{vdd/2}) + 8*u(v(n3)-{vdd/2}) + 16*u(v(n4)-{vdd/2}), 1)
bfb fbi vgnd v={vdd}*(0.5 + 0.5*tanh(70*sin(6.283185307*(v(dco_phase)-{fb_ck})/v(ratio))))
bdiv divi vgnd v={vdd}*(0.5 + 0.5*tanh(150*sin(6.283185307*(v(dco_phase)-{fb_ck}-{clk_div_ck})/v(ratio))))
bsd sdi vgnd v={vdd}*(0.5 + 0.5*tanh(40*sin(6.283185307*(v(dco_phase)-{fb_ck}-{ck_sd_ck})/4)))
* output devices' on-resistance
rfb fbi fb 1k
rdiv divi clk_div 1k
rsd sdi ck_sd 1k
* the counter is not read in the settling run: its outputs rest low
rc0 cnt0 vgnd 10k
rc1 cnt1 vgnd 10k
rc2 cnt2 vgnd 10k
rc3 cnt3 vgnd 10k
rc4 cnt4 vgnd 10k
rc5 cnt5 vgnd 10k
rc6 cnt6 vgnd 10k
rc7 cnt7 vgnd 10k
rc8 cnt8 vgnd 10k
rc9 cnt9 vgnd 10k
.ends div_prog
