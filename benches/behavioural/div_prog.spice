* div_prog, behavioural: XSPICE dividers, fixed /16, clk_div 8 ck periods after fb
.subckt div_prog ck n0 n1 n2 n3 n4 rst_n win fb clk_div ck_sd cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9 vpwr vgnd
.param tck=1.25n
ain [ck rst_n] [dck drst] bdiv_in
.model bdiv_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
adiv16 dck dfb bdiv16
.model bdiv16 d_fdiv(div_factor=16 high_cycles=8 i_count=0 rise_delay=1p fall_delay=1p)
adiv4 dck dsd bdiv4
.model bdiv4 d_fdiv(div_factor=4 high_cycles=2 i_count=0 rise_delay=1p fall_delay=1p)
adly dfb ddiv bdly
.model bdly d_buffer(rise_delay={8*tck} fall_delay={8*tck})
aout [dfb ddiv dsd] [fb clk_div ck_sd] bdiv_out
.model bdiv_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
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
