dco_core_tb: the drawn core's frequency at the feed that gives 800 MHz at ss
vdd vdd 0 {vdd}

* bias as in dco_tb, 10 uA into the pb and nb diodes
ipb pb 0 10u
xpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
inb vdd nb 10u
xnb nb nb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* feed: a reference into a wide pmos mirror, as behind the dacs; 1.03 mA after a 1.3 mA boost
iref gate 0 pwl(0 0 2n 1.3m 10n 1.3m 10.5n 1.03m)
xdiode gate gate vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=1 ad=58 as=58 pd=400.58 ps=400.58
xmirror feed gate vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=1 ad=58 as=58 pd=400.58 ps=400.58
vm feed vring 0

* en through two kit inverters, released at 13 ns once vring has settled
ven en_src 0 pwl(0 0 13n 0 13.1n {vdd})
xen1 en_src 0 0 vdd vdd en_b sky130_fd_sc_hd__inv_1
xen2 en_b 0 0 vdd vdd en sky130_fd_sc_hd__inv_2

xdut vring en 0 0 0 0 0 pb nb ph_p ph_n vdd 0 dco_core

* the level restorer it drives
.include $ROOT/analog/level_restore.spice
xrestore ph_p ph_n ck ckb vdd 0 level_restore
cck ck 0 5f
cckb ckb 0 5f

.control
set num_threads=1
tran 20p 32n
meas tran t1 when v(ph_p)=v(ph_n) rise=1 td=24n
meas tran t2 when v(ph_p)=v(ph_n) rise=6 td=24n
meas tran i_avg avg i(vm) from=t1 to=t2
meas tran v_avg avg v(vring) from=t1 to=t2
let f_mhz = 5 / (t2 - t1) / 1e6
let i_ua = i_avg * 1e6
echo f_mhz = $&f_mhz
echo i_ua = $&i_ua
echo vring_v = $&v_avg
.endc
.end
