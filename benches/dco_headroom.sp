dco_headroom: top code into the ring, vring and the unit current there
.param join=1m force=1T
vdd vdd 0 {vdd}
ven en 0 {vdd}
xbias en pb pcas nb bias_ok vdd 0 bias_gen
cbias_ok bias_ok 0 3f

* band 63, every unit on, modulator unit on
xband vdd vdd vdd vdd vdd vdd 0 pb pcas vring vdd 0 dac_band
* ngspice 45 replaces an instance node named like a .param past the 99th node,
* so the int dac's supply and logic high come through their own 0 V sources
vdd_int vdd vdd_int 0
vt_on vdd t_on 0
vsd sd 0 {vdd}
xint t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on
+ t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on
+ t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on
+ t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on
+ t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on
+ t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on
+ t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on
+ t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on sd
+ 0 pb pcas vring_int vdd_int 0 dac_int
* the int dac joins vring in the transient, and a forcing source for the dc part
rjoin vring_int vring {join}
rforce vring_int force {force}
vforce force 0 0.9

* the ring is held until 10 ns, once the top code has lifted vring near its value
* (a ring enabled from t = 0 at ss 105 C with low passives sat still at 1.07 V);
* vring settles within a few ns of the start (about 260 ohm of ring into its decap)
ven_ring en_ring_src 0 pwl(0 0 10n 0 10.1n {vdd})
xenr1 en_ring_src 0 0 vdd vdd en_ring_b sky130_fd_sc_hd__inv_1
xenr2 en_ring_b 0 0 vdd vdd en_ring sky130_fd_sc_hd__inv_2
xdco vring en_ring 0 0 0 0 0 pb nb ph_p ph_n vdd 0 dco_core
xrestore ph_p ph_n ck ckb vdd 0 level_restore
cck ck 0 5f
cckb ckb 0 5f

* the DAC units stand still in the transient: device bypass skips them (vring and the
* top frequency within 0.03 % of a run without it at tt, for two thirds of the CPU)
.options bypass=1
.control
set num_threads=1
tran 20p 60n 0 20p
meas tran vring_a avg v(vring) from=35n to=60n
meas tran t1 when v(ph_p)=0.5 rise=2 td=35n
meas tran t2 when v(ph_p)=0.5 rise=18 td=35n
let vring_top_v = vring_a
let f_top_mhz = 16 / (t2 - t1) / 1e6
set vtop = "$&vring_a"
alterparam join=1T
alterparam force=1m
reset
alter vforce dc = $vtop
op
let i_full_top = i(vforce)
alter vforce dc = 0.9
op
let i_full_09 = i(vforce)
alter vt_on dc = $&vdd
alter vsd dc = 0
op
let i_zero_09 = i(vforce)
alter vforce dc = $vtop
op
let i_zero_top = i(vforce)
let unit_top = (op1.i_full_top - op4.i_zero_top) / 128
let unit_09 = (op2.i_full_09 - op3.i_zero_09) / 128
let unit_err_pct = 100 * (unit_top / unit_09 - 1)
let unit_ua = 1e6 * unit_09
echo "vring_top_v = $&tran1.vring_top_v"
echo "f_top_mhz = $&tran1.f_top_mhz"
echo "unit_ua = $&unit_ua"
echo "unit_err_pct = $&unit_err_pct"
.endc
.end
