* out_buf
.subckt out_buf ck ckb gate_en rst_n clk_out gate_on vdd vss

* the driver's pmos is turned on by ck rising and its nmos by ckb rising, each through
* its own path, so the duty comes from the two phases; the paths match at 165 ps

* two-flop synchroniser on ck, then the gate latch, open while ck is low; rst_n clears all three
xsync1 ck gate_en rst_n vss vss vdd vdd sync1 sky130_fd_sc_hd__dfrtp_1
xsync2 ck sync1 rst_n vss vss vdd vdd sync2 sky130_fd_sc_hd__dfrtp_1

* gate latch on ck and ckb directly, with no clock inverters of its own: a clocked inverter into lmn and an
* inverter to open, about two fo4 (90 ps at ss, tables/delay). At ss -40 C 1.71 V sync2 rises 556 ps into ck's
* 589 ps high phase, so open must follow within the 664 ps low phase after it: it rises 179 ps after ck falls
* (gate bench's deck). sync2 drives gates only, so nothing of the latch reaches back into the flop
* clocked inverter, on while ck is low; sync2's devices at the rails, ck's and ckb's next to lmn
* stack; the pfets pass the rise that closes the gate, which has the rest of the low phase
xlip1 lip sync2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stack
xlip2 lmn ck lip vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* timed: the fall that opens the gate, stack at 2x
xlin2 lmn ckb lin vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stack at 2x
xlin1 lin sync2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* rst_n low sets lmn and so clears open; sync2 is cleared with it and the keeper's nmos is cut, so nothing fights it
xlrp lmn rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* open drives 5.9 um of gate (or3, the closed inverter, the nand's 2 um nfet and 1 um pfet, the keeper); fanout 3
xlon open lmn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* timed rise as the gate opens, 2x n
xlop open lmn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* keeper: lmn from open while ck is high, clocked so that it never drives against the input; minimum
xlkp1 lkp open vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum
xlkp2 lmn ckb lkp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum
xlkn2 lmn ck lkn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum
xlkn1 lkn open lkr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum; off in reset
xlkn0 lkr rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* on while any stage holds a 1, so the ring runs until they have emptied
xon sync1 sync2 open vss vss vdd vdd gate_on sky130_fd_sc_hd__or3_1
* minimum: changes only while ck is low
xnc closed open vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 2x n
xpc closed open vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* pull-up path: nand(ck, open), two inverters; pgate falls on ck rising
* stack at 2x, ck next to the output
xnu1 pu1 ck nu vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* stack at 2x
xnu2 nu open vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* its rise is not timed: 2 um
xpu1 pu1 ck vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* static input
xpu2 pu1 open vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* fall not timed
xnu3 pu2 pu1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* timed rise, fanout 2.5 (fo4 70 ps, tables/delay)
xpu3 pu2 pu1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* timed fall into 39 fF of pgate, fanout 3
xnu4 pgate pu2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* turns the driver off ahead of the nmos turning on
xpu4 pgate pu2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pull-down path: nor(ckb, closed), one inverter; ngate rises on ckb rising
* timed fall
xnd1 pd1 ckb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
* static input
xnd2 pd1 closed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* stack at 2x of 2x n, ckb next to the output
xpd1 pd1 ckb pp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* stack
xpd2 pp closed vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* turns the driver off ahead of the pmos turning on
xnd3 ngate pd1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* timed rise into 17 fF of ngate; 3.5 um slows it to match the three-stage pull-up path
xpd3 ngate pd1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58

* output driver: 250 fF, 10-90 in 94 ps at tt and 110 ps at ss
* 7.6 mA at 1.8 V (425 uA/um, tables/gmid)
xnout clk_out ngate vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
* 5.1 mA (143 uA/um, tables/gmid); rise and fall within 10 ps
xpout clk_out pgate vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58

* twin of the two flops' clock pins on ckb, since the latch loads ck and ckb alike: ck carries about 0.2 fF more
xdck vss ckb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire load
cwout clk_out vss 5f
* wire load
cwp pgate vss 2f
* wire load
cwn ngate vss 2f
.ends out_buf
