bias_gen_tb: supply ramp with en high, then en low and high again
* supply: 0 to vdd in 10 us; the bias cell has its own meter
vdd vdd 0 pwl(0 0 10u {vdd})
vdd_bias vdd vdd_bias 0

* en through two kit inverters on the ramping supply: high from the start,
* low from 15 to 20 us
ven_src en_src 0 pwl(0 {vdd} 15u {vdd} 15.1u 0 20u 0 20.1u {vdd})
xen1 en_src 0 0 vdd vdd en_b sky130_fd_sc_hd__inv_1
xen2 en_b 0 0 vdd vdd en sky130_fd_sc_hd__inv_2

xdut en pb pcas nb bias_ok vdd_bias 0 bias_gen

* loads: the dac feeds and a pb copy into a meter, the prop_pulse mirrors,
* the dac cascode gates on pcas, and the logic's synchroniser on bias_ok
xload dload pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vload dload 0 0.9
cpb pb 0 0.5p
cnb nb 0 0.5p
cpcas pcas vdd 5p
cbias_ok bias_ok 0 3f

.control
set num_threads=1
tran 10n 25u 0 20n
meas tran iref_a avg i(vload) from=13u to=15u
meas tran supply_a avg i(vdd_bias) from=13u to=15u
meas tran off_a avg i(vdd_bias) from=17u to=19.9u
meas tran t_ramp_ok when v(bias_ok)=0.9 rise=1
meas tran t_en when v(en)=0.9 rise=1 td=19u
meas tran t_ok when v(bias_ok)=0.9 rise=1 td=19u
meas tran iref_ramp_a find i(vload) at=t_ramp_ok
let iref_ua = 1e6 * iref_a
let bias_ok_delay_us = 1e6 * (t_ok - t_en)
let ramp_ok_us = 1e6 * (t_ramp_ok - 10u)
let ramp_ok_pct = 100 * iref_ramp_a / iref_a
let power_uw = 1e6 * supply_a * v(vdd)[length(v(vdd)) - 1]
let off_power_uw = 1e6 * off_a * v(vdd)[length(v(vdd)) - 1]
echo "iref_ua = $&iref_ua"
echo "bias_ok_delay_us = $&bias_ok_delay_us"
echo "ramp_ok_us = $&ramp_ok_us"
echo "ramp_ok_pct = $&ramp_ok_pct"
echo "power_uw = $&power_uw"
echo "off_power_uw = $&off_power_uw"
.endc
.end
