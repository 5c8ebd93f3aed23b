dac_tb: band and integral dacs into a forced vring
vdd vdd 0 {vdd}
ven en 0 {vdd}
xbias en pb pcas nb bias_ok vdd 0 bias_gen
cbias_ok bias_ok 0 2f

* codes: the band bits move together, the units in four groups (51, 13, 2 and 61)
vband band 0 0
xband band band band band band band 0 pb pcas vring vdd 0 dac_band
vt_low t_low 0 0
vt_rest t_rest 0 0
* t_mid: two units, stepped up at 5 ns in the transient (the dc value rules the sweeps)
vt_mid t_mid 0 dc 0 pulse(0 {vdd} 5n 80p 80p 1 2)
vt_high t_high 0 0
* sd, from 232 ns: 8 cycles of a 100 MHz square, then the modulator's 17 of 25 at 200 MHz
vsd_square sd_square 0 dc 0 pulse(0 {vdd} 232n 100p 100p 4.9n 10n 8)
vsd_pattern sd_src sd_square dc 0 pwl(0 0 100p {vdd} 10n {vdd} 10.1n 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0 45n 0 45.1n {vdd} 55n {vdd} 55.1n 0 60n 0 60.1n {vdd} 70n {vdd} 70.1n 0 75n 0 75.1n {vdd} 85n {vdd} 85.1n 0 90n 0 90.1n {vdd} 100n {vdd} 100.1n 0 105n 0 105.1n {vdd} 120n {vdd} 120.1n 0 125n 0) r=0 td=320n
xsd1 sd_src 0 0 vdd vdd sd_b sky130_fd_sc_hd__inv_1
xsd2 sd_b 0 0 vdd vdd sd sky130_fd_sc_hd__inv_2
* ngspice 45 replaces an instance node named like a .param past the 99th node,
* so the int dac's supply comes through its own 0 V source
vdd_int vdd vdd_int 0
xint t_low t_low t_low t_low t_low t_low t_low t_low t_low t_low t_low t_low t_low t_low t_low t_low
+ t_low t_low t_low t_low t_low t_low t_low t_low t_low t_low t_low t_low t_low t_low t_low t_low
+ t_low t_low t_low t_low t_low t_low t_low t_low t_low t_low t_low t_low t_low t_low t_low t_low
+ t_low t_low t_low t_rest t_rest t_rest t_rest t_rest t_rest t_rest t_rest t_rest t_rest t_rest t_rest t_rest
+ t_mid t_mid t_high t_high t_high t_high t_high t_high t_high t_high t_high t_high t_high t_high t_high t_high
+ t_high t_high t_high t_high t_high t_high t_high t_high t_high t_high t_high t_high t_high t_high t_high t_high
+ t_high t_high t_high t_high t_high t_high t_high t_high t_high t_high t_high t_high t_high t_high t_high t_high
+ t_high t_high t_high t_high t_high t_high t_high t_high t_high t_high t_high t_high t_high t_high t_high sd
+ 0 pb pcas vring vdd_int 0 dac_int

* the ring's supply node, forced
vring vring 0 0.9

.control
set num_threads=1
op
let supply = v(vdd)
set supply_v = "$&supply"
* all at code 0
dc vring 0.5 1.3 0.1
let i_zero = i(vring)
alter vband dc = $supply_v
dc vring 0.5 1.3 0.1
let i_band = i(vring)
alter vband dc = 0
alter vt_low dc = $supply_v
alter vt_rest dc = $supply_v
dc vring 0.5 1.3 0.1
let i_64 = i(vring)
alter vt_mid dc = $supply_v
dc vring 0.5 1.3 0.1
let i_66 = i(vring)
alter vt_high dc = $supply_v
alter vsd_square dc = $supply_v
dc vring 0.5 1.3 0.1
let i_int = i(vring)
alter vband dc = $supply_v
dc vring 0.5 1.3 0.1
let i_top = i(vring)
* index 0, 4, 8: vring 0.5, 0.9, 1.3 V
let lsb = (dc2.i_band - dc1.i_zero) / 63
let unit = (dc5.i_int - dc1.i_zero) / 128
let step = (dc4.i_66 - dc3.i_64) / 2
let base_ua = 1e6 * dc1.i_zero[4]
let top_ua = 1e6 * dc6.i_top[4]
let band_lsb_ua = 1e6 * lsb[4]
let int_unit_ua = 1e6 * unit[4]
let mid_unit_ua = 1e6 * step[4]
let lsb_unit_ratio = lsb[4] / unit[4]
let unit_err_05_pct = 100 * (unit[0] / unit[4] - 1)
let unit_err_13_pct = 100 * (unit[8] / unit[4] - 1)
let mid_err_05_pct = 100 * (step[0] / step[4] - 1)
let mid_err_13_pct = 100 * (step[8] / step[4] - 1)
let band_err_13_pct = 100 * (lsb[8] / lsb[4] - 1)
echo "base_ua = $&base_ua"
echo "top_ua = $&top_ua"
echo "band_lsb_ua = $&band_lsb_ua"
echo "int_unit_ua = $&int_unit_ua"
echo "mid_unit_ua = $&mid_unit_ua"
echo "lsb_unit_ratio = $&lsb_unit_ratio"
echo "unit_err_05_pct = $&unit_err_05_pct"
echo "unit_err_13_pct = $&unit_err_13_pct"
echo "mid_err_05_pct = $&mid_err_05_pct"
echo "mid_err_13_pct = $&mid_err_13_pct"
echo "band_err_13_pct = $&band_err_13_pct"
set unit_ua_v = "$&int_unit_ua"
* vring near its lock value, 64 units on: the sd unit's references with t_mid
* high, as it is once the transient has stepped it
alter vring dc = 1.07
alter vband dc = 0
alter vt_high dc = 0
alter vsd_square dc = 0
op
let i_static = i(vring)
set static_plot = $curplot
alter vsd_square dc = $supply_v
op
let i_sd = i(vring)
set sd_plot = $curplot
alter vsd_square dc = 0
alter vt_mid dc = 0
* the transient: t_mid steps two units up at 5 ns, with sd low; then sd from 232 ns,
* each sd window 20 ns after its pattern starts and a whole number of its periods.
* A 250 ps step cap reads the sd offsets within 0.003 units of a 20 ps cap at tt,
* for a sixth of the CPU
tran 10p 465n 0 250p
meas tran i_before avg i(vring) from=1n to=5n
meas tran i_20 avg i(vring) from=24n to=26n
meas tran i_220 avg i(vring) from=224n to=226n
meas tran i_square avg i(vring) from=252n to=312n
meas tran v_square avg v(sd) from=252n to=312n
meas tran i_pattern avg i(vring) from=340n to=465n
meas tran v_pattern avg v(sd) from=340n to=465n
let step_settle_20ns_pct = 100 * (i_20 - i_before) / (i_220 - i_before)
let step_creep_200ns_pct = 100 * (i_220 - i_20) / (i_220 - i_before)
let step_units = 1e6 * (i_220 - i_before) / $unit_ua_v
let sd_unit = {$sd_plot}.i_sd - {$static_plot}.i_static
let sd_duty = v_square / op1.supply
let sd_offset_units = (i_square - {$static_plot}.i_static) / sd_unit - sd_duty
let sd_pattern_duty = v_pattern / op1.supply
let sd_pattern_offset_units = (i_pattern - {$static_plot}.i_static) / sd_unit - sd_pattern_duty
echo "step_settle_20ns_pct = $&step_settle_20ns_pct"
echo "step_creep_200ns_pct = $&step_creep_200ns_pct"
echo "step_units = $&step_units"
echo "sd_duty = $&sd_duty"
echo "sd_offset_units = $&sd_offset_units"
echo "sd_pattern_duty = $&sd_pattern_duty"
echo "sd_pattern_offset_units = $&sd_pattern_offset_units"
.endc
.end
