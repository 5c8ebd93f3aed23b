* bias_gen
.subckt bias_gen en pb pcas nb bias_ok vdd vss

* enable inverter
xen_p en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, min size
xen_n en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, min size

* reference: iref = vgs(xm1) / r1, 10 uA at 27 C
* the ring runs faster hot at a fixed current, so iref falls with temperature, hot over cold about 0.90
* (design notes, Temperature and supply): r1 is high_po, whose body the simulator gives its card's
* +530 ppm/K (R(105 C) / R(-40 C) 1.077 at tt), so vgs(xm1) falls only about 5 % from -40 to 105 C, near its
* zero-temperature-coefficient density (core 0.723 / 0.705 / 0.682 V at tt -40 / 27 / 105 C, op)
* headroom: pref = vdd - vsg(xm3) must stand over core = vgs(xm1); the mirror is low-vt, so at ss -40 C
* 1.71 V pref stands 0.23 V over core where the standard-vt mirror left 15 mV
xm1 drive core vss vss sky130_fd_pr__nfet_01v8_lvt w=1.45 l=1 ad=0.42 as=0.42 pd=3.48 ps=3.48 $ 6.7 uA/um (xm4's 9.8 uA), gm/ID about 8 at L 1 (tables/gmid): near its zero-TC density; iref hot over cold at tt 0.896 (op; with xm4 at L 4: xm1 W 2 0.881, W 1.5 0.898, W 1.25 0.910)
xm2 pref drive core vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ follower, lvt and wide to fit under pref
xr1 core vss vss sky130_fd_pr__res_high_po w=0.35 l=66.9 $ high_po, not xhigh_po: the simulator applies its body's tc1 (xhigh_po's body is an expression resistor and stays flat); vgs(xm1), 0.705 V, over 10.4 uA at tt 27 C, 10.0 uA out of the pb copy, 193 squares at 325 ohm/sq plus its head (op)
xm3 pref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=4 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ low-vt for headroom (vsg 0.55 V at tt, 0.74 V at ss -40 C 1.71 V, op); L 4, since at L 1 and L 2 drain-induced barrier lowering moved the xm5 copy against xm3 by 14 % and 4 % over temperature and xm4 with vdd; gate area 640 um2 against the former mirror's 320
xm4 drive pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=5 ad=58 as=58 pd=400.58 ps=400.58 $ xm3's W/L into xm1, longer: its vsd follows vdd (drive is ground-referred, 0.25 V under vdd at ss -40 C 1.71 V: no room for a cascode); at L 4 it moved 0.80 % per 100 mV and core 0.13 %, at L 8 0.46 % and 0.08 % (tt, op), but at W 320 L 8 its gate put bias_ok 1.04 us after en at ss -40 C (bias_gen_tb); at L 5 0.72 % and 0.12 %, bias_ok 0.80 us

* start-up: while pref carries no current, start_b is low and xkick lifts drive
xsense start_b pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ half of xm3, 5 uA against the hold stack
xhold1 start_b en hold1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ three in series: 1.3 to 4 uA
xhold2 hold1 en hold2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xhold1; L 20 has no valid ss model
xhold3 hold2 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xhold1
xkick drive start_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 6 uA kick
xkick_off start_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ no kick while en is low

* outputs
* xm5 at vsd = vsg(xcbp) - vsg(xm5c), which does not follow vdd: uncascoded its drain at nb put
* 0.38 % per 100 mV of vdd on nb and pb
xm5 nb_c pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=4 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ copy of xm3 (its 0.37 V of vsd against xm3's 0.55 V reads 10.0 uA into pb at tt, op)
xm5c nb pcb nb_c vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ cascode: low-vt on a standard-vt diode's gate, so xm5 keeps about 0.37 V of vsd (op at tt)
* xm5c's gate: the mirror is low-vt, so pref no longer stands a standard-vt vsg under vdd; a
* standard-vt diode at the former mirror's density gives that level
xcbn pcb core vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 0.29 x xm1, about 3 uA: on core, not nb, since from nb the output held a second state with no current (pcb high, xm5c off, nb low)
xcbp pcb pcb vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ standard-vt diode at 0.03 uA/um, deep in weak inversion (under gm/ID 15's 0.26 uA/um in tables/gmid): vsg 0.94 V at tt, 0.37 V over xm5c's
xm6 nb nb vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ the nb diode: W/L 2 of the bias convention at 64 times its first area, gm/ID 9.5 (op at tt), since its flicker reached vring through every DAC (design notes)
* xm7 under a cascode on nb, so that its vds does not follow pb, which moves with vdd: uncascoded
* it put 0.31 % per 100 mV of vdd on pb, and its L does not set that (L 16 gave the same)
xm7 pb_c nb vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ copy of xm6: 10 uA at tt at its 0.24 V of vds
xm7c pb nb pb_c vss sky130_fd_pr__nfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ cascode on nb: low-vt and 0.13 uA/um (weak inversion), so its vgs leaves xm7 0.24 V; pb keeps at least 0.16 V over pb_c (ss -40 C 1.71 V, op)
xm8 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the pb diode of the bias convention
xm9 pcas nb vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 2x xm6, 20 uA: recovers pcas after a band switch
* pcas = vdd - vsg of a diode at twice pb's current density, which tracks the
* cascodes' vsg and leaves the dac mirrors in saturation: at the pb density
* (0.12 to 0.2 V of vds) their low output resistance passed pcas noise to vring
xm10 pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pb diode width at 2x current

* parking while en is low: no current, pb pcas high, nb low
xoff_pref pref en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, min size
xoff_pb pb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, min size
xoff_pcas pcas en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, min size
xoff_drive drive en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, min size
xoff_nb nb en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, min size

* bias_ok: sense = 5 uA x r2 = 1.25 x iref x r1, so xdet, a scaled xm1,
* reaches vgs(xm1) and takes r3's current when iref passes 80 %
xok sense pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the pb diode: judges the output, 5 uA
xr2 sense vss vss sky130_fd_pr__res_high_po w=0.35 l=167.6 $ 2.5 x r1, high_po as r1 so that the ratio holds in temperature
xdet det sense vss vss sky130_fd_pr__nfet_01v8_lvt w=0.65 l=1 ad=0.19 as=0.19 pd=1.98 ps=1.98 $ 0.45 x xm1 for r3's 4.5 uA
xr3 vdd det vss sky130_fd_pr__res_xhigh_po w=0.69 l=60 $ 190 kohm pull-up, 4.5 uA at the nor threshold; its temperature coefficient (flat in simulation, -2470 ppm/K on the card) moves that threshold by a few mV of sense only
* bias_ok = nor(det, en_n)
xnor_p1 nor_mid det vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2x n, series pair
xnor_p2 bias_ok en_n nor_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2x n, series pair
xnor_n1 bias_ok det vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min size
xnor_n2 bias_ok en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min size

* a first guess for the operating point near the running state: from all nodes at zero, Newton
* once failed at ff on r1's former xhigh_po body (voltage-dependent) and ngspice fell back to gmin
* stepping at every .dc point (a nodeset only seeds the first iterations); with nb_c unseeded, gmin
* stepping at ff -40 C once ended on a non-solution with 0.7 mA in the pb copy
* det sits behind r3's xhigh_po body: unseeded, Newton from the start of an en-low operating point
* once threw it to 1.97e9 V, where the kit's body expression turns negative, and a non-solution
* passed the relative tolerance there (design notes, Start-up); the values are the running state at tt
.nodeset v(core)=0.71 v(pref)=1.26 v(drive)=1.36 v(nb_c)=1.42 v(pcb)=0.85 v(nb)=0.73 v(pb)=0.54 v(sense)=0.94 v(det)=0.18
.ends bias_gen
