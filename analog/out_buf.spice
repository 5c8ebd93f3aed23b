* out_buf
.subckt out_buf ck ckb gate_en rst_n clk_out gate_on vdd vss

* the driver's pmos is turned on by ck rising and its nmos by ckb rising, each through
* its own path, so the duty comes from the two phases; the paths match at 165 ps

* two-flop synchroniser on ck, then the gate latch, open while ck is low; rst_n clears all three
xsync1 ck gate_en rst_n vss vss vdd vdd sync1 sky130_fd_sc_hd__dfrtp_1
xsync2 ck sync1 rst_n vss vss vdd vdd sync2 sky130_fd_sc_hd__dfrtp_1
xlatch sync2 ck rst_n vss vss vdd vdd open sky130_fd_sc_hd__dlrtn_1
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

* twin of the flop and latch clock pins on ckb: ck carries about 2 fF more
xdck vss ckb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire load
cwout clk_out vss 5f
* wire load
cwp pgate vss 2f
* wire load
cwn ngate vss 2f
.ends out_buf
