* bbpd, behavioural: two flops, reset after both with a delay, decision latch
.subckt bbpd ref fb rst_n up dn dec vpwr vgnd
ain [ref fb rst_n] [dref dfb drst] bpd_in
.model bpd_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
ahi one bpd_one
.model bpd_one d_pullup
aq1 one dref zero clr qr qrb bpd_ff
aq2 one dfb zero clr qf qfb bpd_ff
.model bpd_ff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
alo zero bpd_zero
.model bpd_zero d_pulldown
aboth [qr qf] both bpd_and
.model bpd_and d_and(rise_delay=10p fall_delay=10p)
aclr [both_d ~drst] clr bpd_or
.model bpd_or d_or(rise_delay=10p fall_delay=10p)
adl both both_d bpd_delay
.model bpd_delay d_buffer(rise_delay=1.5n fall_delay=10p)
aupd [qr qfb] setup bpd_and
adnd [qf qrb] setdn bpd_and
alatch setup setdn drst zero ~drst decq decqb bpd_sr
.model bpd_sr d_srlatch(sr_delay=10p enable_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
aupw [both decq] upw bpd_and
adnw [both decqb] dnw bpd_and
aout [upw dnw decq] [up dn dec] bpd_out
.model bpd_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.ends bbpd
