* bias_gen
.subckt bias_gen en pb pcas nb bias_ok vdd vss

* enable inverter
xen_p en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, min size
xen_n en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, min size

* reference: iref = vgs(xm1) / r1, 10 uA at 27 C
* the ring runs faster hot at a fixed current, so iref falls with temperature: vgs(xm1) falls about
* 900 ppm/K at its density (core 0.595 / 0.560 / 0.522 V at tt -40 / 27 / 105 C), and iref falls 10 %
* from -40 to 105 C at every corner as simulated. ngspice holds r1's xhigh_po body flat in temperature
* (an expression resistor takes no tc1); on the kit card's -2470 ppm/K iref would rise 34 % instead
* (design notes, Temperature and supply: open). xm1's low vgs also leaves xm2 its headroom under pref
* at ss -40 C, where vgs(xm1) + vsg(xm3) once reached the supply
xm1 drive core vss vss sky130_fd_pr__nfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 1.4 uA/um, gm/ID about 15 at L 1 (tables/gmid); iref from -40 to 105 C at tt: W 2 (gm/ID 10) +1 %, W 7 -10 %, W 8 -11 %, W 12 -13 %, W 16 -14 %, where the ring at each corner's lock codes wants -7 to -12 % (design notes)
xm2 pref drive core vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ follower, lvt and wide to fit under pref
xr1 core vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=17.1 $ 56.0 kohm at 2 kohm/sq: vgs(xm1), 0.560 V, over 10 uA at tt 27 C (op)
xm3 pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=1 ad=92.8 as=92.8 pd=640.58 ps=640.58 $ 0.03 uA/um, deep in weak inversion (under gm/ID 15's 0.26 uA/um in tables/gmid): low vsg keeps xm2 above core; at W 80 vsg(xm3) + vgs(xm1) reached 1.71 V at ss -40 C and xm2 went into triode
xm4 drive pref vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=1 ad=92.8 as=92.8 pd=640.58 ps=640.58 $ copy of xm3 into xm1

* start-up: while pref carries no current, start_b is low and xkick lifts drive
xsense start_b pref vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ half of xm3, 5 uA against the hold stack
xhold1 start_b en hold1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ three in series: 1.3 to 4 uA
xhold2 hold1 en hold2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xhold1; L 20 has no valid ss model
xhold3 hold2 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xhold1
xkick drive start_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 6 uA kick
xkick_off start_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ no kick while en is low

* outputs
* xm5 at vsd = vsg(xm3) - vsg(xm5c), which does not follow vdd: uncascoded its drain at nb put
* 0.38 % per 100 mV of vdd on nb and pb
xm5 nb_c pref vdd vdd sky130_fd_pr__pfet_01v8 w=328 l=1 ad=95.12 as=95.12 pd=656.58 ps=656.58 $ copy of xm3 at 102.5 % of its width: 10 uA at its lower vsd (op at tt)
xm5c nb pref nb_c vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ cascode on pref: low-vt, so its vsg sits about 0.38 V under xm3's (op at tt) and xm5 stays saturated; it starts with the core, as pref does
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
xr2 sense vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=42.75 $ 2.5 x r1
xdet det sense vss vss sky130_fd_pr__nfet_01v8_lvt w=3.15 l=1 ad=0.91 as=0.91 pd=6.88 ps=6.88 $ 0.45 x xm1 for r3's 4.5 uA
xr3 vdd det vss sky130_fd_pr__res_xhigh_po w=0.69 l=60 $ 190 kohm pull-up, 4.5 uA at the nor threshold
* bias_ok = nor(det, en_n)
xnor_p1 nor_mid det vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2x n, series pair
xnor_p2 bias_ok en_n nor_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2x n, series pair
xnor_n1 bias_ok det vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min size
xnor_n2 bias_ok en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min size

* a first guess for the operating point near the running state: from all nodes at
* zero, Newton fails at ff on xr1's voltage-dependent body and ngspice falls back to
* gmin stepping at every .dc point (a nodeset only seeds the first iterations)
* (xm5c's node nb_c added one more: with it unseeded, gmin stepping at ff -40 C ended on a
* non-solution with 0.7 mA in the pb copy)
* sense and det, seeded too, sit behind xhigh_po bodies alone: unseeded, Newton from the start of an
* en-low operating point once threw them to -121.6 kV and 1.97e9 V, where the kit's body expression
* turns negative, and a non-solution passed the relative tolerance there (design notes, Start-up)
.nodeset v(core)=0.56 v(pref)=0.85 v(drive)=1.18 v(nb_c)=1.42 v(nb)=0.73 v(pb)=0.54 v(sense)=0.76 v(det)=0.05
.ends bias_gen
