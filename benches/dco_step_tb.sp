dco_step_tb: the proportional step, up and dn, at kp 7 against a core without pulses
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

* en through two kit inverters, rising at 13 ns once vring is near 1 V and the ring is held
ven_late en_late_src 0 pwl(0 0 13n 0 13.1n {vdd})
xenl1 en_late_src 0 0 vdd vdd en_late_b sky130_fd_sc_hd__inv_1
xenl2 en_late_b 0 0 vdd vdd en_late sky130_fd_sc_hd__inv_2

* detector pulses, 1.5 ns: up at 24 ns, dn at 36.5 ns
vup up_src 0 pwl(0 0 24n 0 24.05n {vdd} 25.5n {vdd} 25.55n 0)
vdn dn_src 0 pwl(0 0 36.5n 0 36.55n {vdd} 38n {vdd} 38.05n 0)
xup1 up_src 0 0 vdd vdd up_b sky130_fd_sc_hd__inv_1
xup2 up_b 0 0 vdd vdd up sky130_fd_sc_hd__inv_2
xdn1 dn_src 0 0 vdd vdd dn_b sky130_fd_sc_hd__inv_1
xdn2 dn_b 0 0 vdd vdd dn sky130_fd_sc_hd__inv_2
vkp_on kp_on 0 {vdd}

* proportional step: two cores at 830 uA on one time grid, no pulse and kp 7 (kp 0's step is the model's)
xfeed_ref i_ref vdd feed current=830u boost=1.2m
xfeed_kp7 vring_kp7 vdd feed current=830u boost=1.2m
vm_ref i_ref vring_ref 0
xdut_ref vring_ref en_late 0 0 0 0 0 pb nb php_ref phn_ref vdd 0 dco_core
xdut_kp7 vring_kp7 en_late up dn kp_on kp_on kp_on pb nb php_kp7 phn_kp7 vdd 0 dco_core

* loads: the level restorer on every core
.subckt restorer_load ph_p ph_n vdd
xrestore ph_p ph_n ck ckb vdd 0 level_restore
cck ck 0 5f
cckb ckb 0 5f
.ends restorer_load
xload_ref php_ref phn_ref vdd restorer_load
xload_kp7 php_kp7 phn_kp7 vdd restorer_load

* differential phases for the measures
ed_ref d_ref 0 php_ref phn_ref 1
ed_kp7 d_kp7 0 php_kp7 phn_kp7 1

.control
set num_threads=1
tran 5p 50n

* edge shift against the core without pulses, before the up pulse and 10 ns after each
* pulse; an up pulse moves edges earlier
meas tran pre_kp7 trig v(d_kp7) val=0 rise=1 td=20n targ v(d_ref) val=0 rise=1 td=20n
meas tran up_kp7 trig v(d_kp7) val=0 rise=1 td=35.5n targ v(d_ref) val=0 rise=1 td=35.5n
meas tran dn_kp7 trig v(d_kp7) val=0 rise=1 td=48n targ v(d_ref) val=0 rise=1 td=48n
let pre_shift_ps = abs(pre_kp7) * 1e12
let dtp_up_kp7_ps = (up_kp7 - pre_kp7) * 1e12
let dtp_dn_kp7_ps = (up_kp7 - dn_kp7) * 1e12
let dtp_mismatch_pct = 100 * (dtp_dn_kp7_ps - dtp_up_kp7_ps) / dtp_up_kp7_ps
echo pre_shift_ps = $&pre_shift_ps
echo dtp_up_kp7_ps = $&dtp_up_kp7_ps
echo dtp_dn_kp7_ps = $&dtp_dn_kp7_ps
echo dtp_mismatch_pct = $&dtp_mismatch_pct
.endc
.end
