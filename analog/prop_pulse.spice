* prop_pulse
* +Ip into vring while up is high, -Ip out of it while dn is high, each (kp + 1) units of 0.40 uA.
* No switched node floats: every unit's current flows all the time, through a static kp pair
* either to its side's cascode (kp bit on) or to vdump (kp bit off); the cascode's drain goes
* through a pair with complementary drives either to vring or to vdump. vdump follows vring,
* so the unit, cascode and pair nodes hardly move when a pulse starts.
.subckt prop_pulse up dn kp0 kp1 kp2 pb nb vring vdd vss

* drives: a small input stage, then strong stages whose outputs, one stage apart, drive the steering
* pair's gates over the drawn tracks. On each side the dump switch's gate leads by a stage, so that
* at a pulse's end the dump switch is on before the vring switch is off; the gap at its start only
* holds the unit current on the common node, which then goes to vring. The outside driver sees
* only the small gate.
* up: upd (up's sense) turns the pfet pair's dump switch off, upb one stage later its vring switch on
xuap upa up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nfet for even edges; about 1.5 fF on up
xuan upa up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum: drives xudp and xudn beside it, about 5 fF
xudp upd upa vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ 3x: the drawn upd and upb carry about 25 fF each, edges near 0.1 ns (tables/delay)
xudn upd upa vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ as xudp
xubp upb upd vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ as xudp
xubn upb upd vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ as xudp
* dn: dnb (not dn's sense) turns the nfet pair's dump switch off, dnd one stage later its vring switch on
xdap dna dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xuap
xdan dna dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xuan
xdsp dns dna vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xuap: a stage more than up's side, for dnb's sense
xdsn dns dna vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xuan
xdbp dnb dns vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ as xudp
xdbn dnb dns vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ as xudp
xddp dnd dnb vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ as xudp
xddn dnd dnb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ as xudp
xk0p kpb0 kp0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static
xk0n kpb0 kp0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static
xk1p kpb1 kp1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static
xk1n kpb1 kp1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static
xk2p kpb2 kp2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static
xk2n kpb2 kp2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static

* cascode biases. pcas: a pfet diode on a sink copy from nb; ncas: an nfet diode on a source copy
* from pb. Each diode is narrower or longer than its cascode, so that the units keep 0.3 to 0.5 V of
* vds (sources 0.41 / 0.49 / 0.34 V, sinks 0.34 / 0.38 / 0.28 V at tt / ss / ff, schematic).
* They come from the other side's bias, so neither waits on this block's own mirrors to start.
xpcd pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 0.5 uA, gm/ID near 7 (tables/gmid): some 0.4 V above the cascode's vsg; L set by simulation
xpci pcas nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 0.5 uA from nb's 5 uA/square, need not match
xnci ncas pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 1 uA from pb, need not match
xncd ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ gm/ID near 7 at 1 uA (tables/gmid): 0.3 V above the cascode's vgs; L set by simulation

* source units from pb, one always on and 1, 2, 4 by kp
xsu0 sm pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=6.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 0.40 uA: the drawn ring gives 0.42 ps for 0.52 fC at 800 MHz (design notes); at W 0.84 the unit follows pb within 2 % over corners, L 6.5 past the tables, set by simulation
xsu1 sa1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=6.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xsu0
xsu2 sa2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=6.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xsu0
xsu3 sa2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=6.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xsu0
xsu4 sa3 pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=6.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xsu0
xsu5 sa3 pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=6.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xsu0
xsu6 sa3 pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=6.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xsu0
xsu7 sa3 pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=6.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xsu0
* kp pairs, static: kp bit on to the cascode, off to vdump
xsk1 sa1 kpb0 sm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, uA only
xsx1 sa1 kp0 vdump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xsk1
xsk2 sa2 kpb1 sm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xsk1
xsx2 sa2 kp1 vdump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xsk1
xsk3 sa3 kpb2 sm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xsk1
xsx3 sa3 kp2 vdump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xsk1
* cascode: sm stays put whatever the pair below does
xsc su pcas sm vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.5 ad=0.97 as=0.97 pd=7.3 ps=7.3 $ 0.5 uA/um at kp 3, gm/ID near 15 (tables/gmid); gain about 100 over the unit's output resistance
* steering pair, complementary drives upb and upd: +Ip to vring while up, else to vdump
xsup vring upb su vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, less charge
xsux vdump upd su vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xsup, kicks cancel

* sink reference: a copy of a source unit and of the cascodes at kp 3 into the sink diode, so
* that +Ip and -Ip track over corners and the diode sees the units' vds
xsr sr pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=6.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xsu0
xsrc sg pcas sr vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ a quarter of xsc, as at kp 3
xsgc sg ncas sgm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a quarter of xdc
xsg sgm sg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=7.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as the sink units, 1:1

* sink units, mirrored 1:1 from xsg
xsd0 dm sg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=7.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 0.34 uA, long for a low vgs and little modulation
xsd1 da1 sg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=7.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xsd0
xsd2 da2 sg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=7.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xsd0
xsd3 da2 sg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=7.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xsd0
xsd4 da3 sg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=7.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xsd0
xsd5 da3 sg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=7.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xsd0
xsd6 da3 sg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=7.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xsd0
xsd7 da3 sg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=7.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xsd0
xdk1 da1 kp0 dm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, uA only
xdx1 da1 kpb0 vdump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xdk1
xdk2 da2 kp1 dm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xdk1
xdx2 da2 kpb1 vdump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xdk1
xdk3 da3 kp2 dm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xdk1
xdx3 da3 kpb2 vdump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xdk1
xdc sd ncas dm vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=4.26 ps=4.26 $ 1 uA/um at kp 3, gm/ID near 17 (tables/gmid)
xsdn vring dnd sd vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ low vt: with its source near vring, a regular nfet at 0.7 V of vgs sat in weak inversion, so sd swung by the pair's threshold difference at each edge; minimum for less charge
xsdx vdump dnb sd vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xsdn, kicks cancel

* vdump follower, a unity-gain ota; idle source and sink currents cancel in vdump
xft ft nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA: slews 75 mV/ns after a band step
xfi1 fm vring ft vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 15 at 2.5 uA/um, tables/gmid; regular vt keeps ft low at vring 1.4 V
xfi2 vdump vdump ft vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xfi1
xfl1 fm fm vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm/ID 12 at 1.25 uA/um: low vsg leaves xfi1 saturated
xfl2 vdump fm vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xfl1
xfc vss vdump vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 270 fF: 16 mV sag in the largest pulse, unity gain at 120 MHz
.ends prop_pulse
