* level_restore
.subckt level_restore ph_p ph_n ck ckb vdd vss

* the ring swings 0..vring (0.5 to 1.31 V): each phase is ac-coupled onto an inverter held at
* its own trip point by a replica, so any swing switches it and the duty stays centred

* replica at the trip point, 12 uA at 0.88 V (27.7 uA/um, tables/gmid)
* half of the input inverter, same p/n ratio
xrn vm vm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* half of the input inverter, same p/n ratio
xrp vm vm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* 22 fF at L 2 (5.5 fF/um at L 1, tables/gmid); the two phases' kicks cancel on vm
xcm vss vm vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* coupling: 18 fF against 2.4 fF of gate keeps 88 % of the swing
xcp ph_p ip sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* as xcp
xcn ph_n in sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* 110 kOhm: 2.3 ns with xcp, 70 MHz corner, far below the 300 MHz floor
xbp vm ip vss sky130_fd_pr__res_xhigh_po_0p35 l=17.5
* as xbp
xbn vm in vss sky130_fd_pr__res_xhigh_po_0p35 l=17.5
* wire load
cwp ip vss 0.5f
* wire load
cwn in vss 0.5f

* input inverters: small gate, the ring's load is the series of 18 fF and 2.4 fF
xn1p a1p ip vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* 2x n as the replica
xp1p a1p ip vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
* as xn1p
xn1n a1n in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* as xp1p
xp1n a1n in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* second stage, fanout 2 with its latch (fo4 70 ps at 1.8 V, tables/delay)
xn2p a2p a1p vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* 2x n
xp2p a2p a1p vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
* as xn2p
xn2n a2n a1n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* as xp2p
xp2n a2n a1n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
* latch at half the stage: pulls a2p and a2n to cross together, so each output's
* duty is set by both phases' edges and not by one path's rise against its fall
xln2p a2n a2p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* half the stage
xlp2p a2n a2p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* as xln2p
xln2n a2p a2n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* as xlp2p
xlp2n a2p a2n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* third stage, taper 1.5
xn3p a3p a2p vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
* 2x n
xp3p a3p a2p vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
* as xn3p
xn3n a3n a2n vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
* as xp3p
xp3n a3n a2n vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
* latch at a third of the stage
xln3p a3n a3p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* a third of the stage
xlp3p a3n a3p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* as xln3p
xln3n a3p a3n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* as xlp3p
xlp3n a3p a3n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* output drivers, about 20 fF each (divider input, out_buf, wire): taper 1.6, 65 ps 10-90
xn4p ck a3p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2x n
xp4p ck a3p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* as xn4p
xn4n ckb a3n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* as xp4p
xp4n ckb a3n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* twin of the divider's clock input on ck, so ck and ckb cross together
* 2.6 fF, as the divider's input nmos (0.86 fF/um, tables/gmid)
xdn vss ckb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 5.1 fF, as the divider's input pmos
xdp vdd ckb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* wire load
cwck ck vss 2f
* wire load
cwckb ckb vss 2f
.ends level_restore
