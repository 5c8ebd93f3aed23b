dco_tb: ring frequency against current, and start-up (the proportional step is dco_step_tb)
vdd vdd 0 {vdd}

* bias emulation, 10 uA into the pb and nb diodes
ipb pb 0 10u
xpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
inb vdd nb 10u
xnb nb nb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ring current: an ideal reference into a wide pmos mirror, so that vring stops near vdd
* while the ring is held, as behind the dacs; the 0 V sources meter it
.subckt feed out vdd current=800u boost=800u
iref gate 0 pwl(0 0 2n {boost} 10n {boost} 10.5n {current})
xdiode gate gate vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=1 ad=58 as=58 pd=400.58 ps=400.58
xmirror out gate vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=1 ad=58 as=58 pd=400.58 ps=400.58
.ends feed

* en through two kit inverters: the late one rises at 13 ns, once vring is near 1 V and
* the ring is held; the early one is high from the start
ven_late en_late_src 0 pwl(0 0 13n 0 13.1n {vdd})
xenl1 en_late_src 0 0 vdd vdd en_late_b sky130_fd_sc_hd__inv_1
xenl2 en_late_b 0 0 vdd vdd en_late sky130_fd_sc_hd__inv_2
ven_early en_early_src 0 {vdd}
xene1 en_early_src 0 0 vdd vdd en_early_b sky130_fd_sc_hd__inv_1
xene2 en_early_b 0 0 vdd vdd en_early sky130_fd_sc_hd__inv_2

* 300 uA after a 1.2 mA boost that brings vring near 1 V by the release; 900 uA and 1.6 mA with en high
xfeed_low i_low vdd feed current=300u boost=1.2m
xfeed_upper i_upper vdd feed current=900u boost=900u
xfeed_high i_high vdd feed current=1.6m boost=1.6m
vm_low i_low vring_low 0
vm_upper i_upper vring_upper 0
vm_high i_high vring_high 0
xdut_low vring_low en_late 0 0 0 0 0 pb nb php_low phn_low vdd 0 dco_core
xdut_upper vring_upper en_early 0 0 0 0 0 pb nb php_upper phn_upper vdd 0 dco_core
xdut_high vring_high en_early 0 0 0 0 0 pb nb php_high phn_high vdd 0 dco_core

* a core at 830 uA for the 800 MHz interpolation, released as the low one
xfeed_ref i_ref vdd feed current=830u boost=1.2m
vm_ref i_ref vring_ref 0
xdut_ref vring_ref en_late 0 0 0 0 0 pb nb php_ref phn_ref vdd 0 dco_core

* loads: the level restorer on every core
.subckt restorer_load ph_p ph_n vdd
xrestore ph_p ph_n ck ckb vdd 0 level_restore
cck ck 0 5f
cckb ckb 0 5f
.ends restorer_load
xload_low php_low phn_low vdd restorer_load
xload_upper php_upper phn_upper vdd restorer_load
xload_high php_high phn_high vdd restorer_load
xload_ref php_ref phn_ref vdd restorer_load

* differential phases for the measures
ed_low d_low 0 php_low phn_low 1
ed_upper d_upper 0 php_upper phn_upper 1
ed_high d_high 0 php_high phn_high 1
ed_ref d_ref 0 php_ref phn_ref 1

.control
set num_threads=1
* the run lasts until every core has given its window's edges after 37 ns (4 rising edges of the
* 300 uA core, 9 of the 830 and 900 uA cores, 14 of the 1.6 mA core): 50 ns, and 5 ns more at a
* time where a slow corner needs it, up to 100 ns
stop when time > 50n
tran 20p 100n
let tend = 50n
let short = 1
while short
  let n = length(time)
  let late = time[1,n-1] gt 37n
  let s = v(d_low) gt 0
  let e_low = mean(((s[1,n-1] - s[0,n-2]) gt 0) * late) * (n - 1)
  let s = v(d_ref) gt 0
  let e_ref = mean(((s[1,n-1] - s[0,n-2]) gt 0) * late) * (n - 1)
  let s = v(d_upper) gt 0
  let e_upper = mean(((s[1,n-1] - s[0,n-2]) gt 0) * late) * (n - 1)
  let s = v(d_high) gt 0
  let e_high = mean(((s[1,n-1] - s[0,n-2]) gt 0) * late) * (n - 1)
  let short = (e_low lt 3.5) + (e_ref lt 8.5) + (e_upper lt 8.5) + (e_high lt 13.5)
  if tend ge 100n
    break
  end
  if short
    let tend = tend + 5n
    delete all
    stop when time > $&tend
    resume
  end
end
let t_end_ns = time[length(time)-1] * 1e9
echo t_end_ns = $&t_end_ns

* held while en is low (php high, phn low), then running; the held levels form only once vring
* passes about 0.93 V at ss 105 C (at 11 ns) and 1.11 V at ss -40 C with high passives (at 12.2 ns),
* so the check is the last 0.3 ns before the release, the state that the ring starts from
meas tran held_low_min min v(d_low) from=12.6n to=12.9n
meas tran held_ref_min min v(d_ref) from=12.6n to=12.9n
meas tran run_low_pp pp v(d_low) from=38n to=50n
meas tran run_ref_pp pp v(d_ref) from=38n to=50n
meas tran run_upper_pp pp v(d_upper) from=38n to=50n
meas tran run_high_pp pp v(d_high) from=38n to=50n
let held = (held_low_min gt 0.3) * (held_ref_min gt 0.3)
let started = (run_low_pp gt 1.2) * (run_ref_pp gt 1.2)
let started_en_high = (run_upper_pp gt 1.2) * (run_high_pp gt 1.2)
echo held = $&held
echo started = $&started
echo started_en_high = $&started_en_high

* frequency, current and vring over whole cycles after 37 ns
meas tran low_t1 when v(d_low)=0 rise=1 td=37n
meas tran low_t2 when v(d_low)=0 rise=4 td=37n
meas tran mid_t1 when v(d_ref)=0 rise=1 td=37n
meas tran mid_t2 when v(d_ref)=0 rise=9 td=37n
meas tran upper_t1 when v(d_upper)=0 rise=1 td=37n
meas tran upper_t2 when v(d_upper)=0 rise=9 td=37n
meas tran high_t1 when v(d_high)=0 rise=1 td=37n
meas tran high_t2 when v(d_high)=0 rise=14 td=37n
meas tran low_i avg i(vm_low) from=low_t1 to=low_t2
meas tran mid_i avg i(vm_ref) from=mid_t1 to=mid_t2
meas tran upper_i avg i(vm_upper) from=upper_t1 to=upper_t2
meas tran high_i avg i(vm_high) from=high_t1 to=high_t2
meas tran mid_v avg v(vring_ref) from=mid_t1 to=mid_t2
meas tran upper_v avg v(vring_upper) from=upper_t1 to=upper_t2
let f_low_mhz = 3 / (low_t2 - low_t1) / 1e6
let f_mid_mhz = 8 / (mid_t2 - mid_t1) / 1e6
let f_upper_mhz = 8 / (upper_t2 - upper_t1) / 1e6
let f_high_mhz = 13 / (high_t2 - high_t1) / 1e6
let i_low_ua = low_i * 1e6
let i_mid_ua = mid_i * 1e6
let i_upper_ua = upper_i * 1e6
let i_high_ua = high_i * 1e6
echo f_low_mhz = $&f_low_mhz
echo i_low_ua = $&i_low_ua
echo f_mid_mhz = $&f_mid_mhz
echo i_mid_ua = $&i_mid_ua
echo f_upper_mhz = $&f_upper_mhz
echo i_upper_ua = $&i_upper_ua
echo f_high_mhz = $&f_high_mhz
echo i_high_ua = $&i_high_ua

* 800 MHz between the 830 and 900 uA points
let share = (800 - f_mid_mhz) / (f_upper_mhz - f_mid_mhz)
let i_800_ua = i_mid_ua + share * (i_upper_ua - i_mid_ua)
let vring_800_v = mid_v + share * (upper_v - mid_v)
let gain_mhz_per_ua = (f_upper_mhz - f_mid_mhz) / (i_upper_ua - i_mid_ua)
echo i_800_ua = $&i_800_ua
echo vring_800_v = $&vring_800_v
echo gain_mhz_per_ua = $&gain_mhz_per_ua

.endc
.end
