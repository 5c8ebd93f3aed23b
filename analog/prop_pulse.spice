* prop_pulse
.subckt prop_pulse up dn kp0 kp1 kp2 pb nb vring vdd vss

* control inverters
xupp upb up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives two small switch gates
xupn upb up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xdnp dnb dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xupp
xdnn dnb dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xupn
xk0p kpb0 kp0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static
xk0n kpb0 kp0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static
xk1p kpb1 kp1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static
xk1n kpb1 kp1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static
xk2p kpb2 kp2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static
xk2n kpb2 kp2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static

* source units from pb, one always on and 1, 2, 4 by kp
xsu0 su pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 0.34 uA: 0.52 fC in 1.5 ns is 0.5 ps at 0.75 MHz/uA and 800 MHz; L past the tables, set by simulation
xsu1 sa1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xsu0
xsu2 sa2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xsu0
xsu3 sa2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xsu0
xsu4 sa3 pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xsu0
xsu5 sa3 pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xsu0
xsu6 sa3 pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xsu0
xsu7 sa3 pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xsu0
xsk1 sa1 kpb0 su vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, uA only
xsk2 sa2 kpb1 su vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, uA only
xsk3 sa3 kpb2 su vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, uA only

* sink units, biased from a copy of a source unit so that +Ip and -Ip track over corners
xsc sg pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xsu0
xsg sg sg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=7.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as the sink units, 1:1
xsd0 sd sg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=7.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 0.34 uA, long for a low vgs and little modulation
xsd1 da1 sg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=7.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xsd0
xsd2 da2 sg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=7.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xsd0
xsd3 da2 sg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=7.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xsd0
xsd4 da3 sg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=7.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xsd0
xsd5 da3 sg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=7.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xsd0
xsd6 da3 sg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=7.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xsd0
xsd7 da3 sg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=7.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xsd0
xdk1 da1 kp0 sd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, uA only
xdk2 da2 kp1 sd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, uA only
xdk3 da3 kp2 sd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, uA only

* steering: the idle current goes to vdump, held at vring, so su and sd barely move when a pulse starts
xsup vring upb su vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, less charge
xsux vdump up su vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xsup, kicks cancel
xsdn vring dn sd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, less charge
xsdx vdump dnb sd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xsdn, kicks cancel

* vdump follower, a unity-gain ota; idle source and sink currents cancel in vdump
xft ft nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA: slews 75 mV/ns after a band step
xfi1 fm vring ft vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 15 at 2.5 uA/um, tables/gmid; regular vt keeps ft low at vring 1.4 V
xfi2 vdump vdump ft vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xfi1
xfl1 fm fm vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm/ID 12 at 1.25 uA/um: low vsg leaves xfi1 saturated
xfl2 vdump fm vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xfl1
xfc vss vdump vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 270 fF: 16 mV sag in the largest pulse, unity gain at 120 MHz
.ends prop_pulse
