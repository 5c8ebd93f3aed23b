* bbpd
* edge flop with d tied high and clear: three nand latches; clk to q is two gates,
* n2 then q, drawn wide since their mismatch sets the detector's offset
.subckt bbpd_flop clk clear_n q vdd vss
* n1 = nand(n4, n2)
* min: off the clock path
xm1 n1 n4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* min
xm2 n1 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* min
xm3 n1 n4 n1_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* min
xm4 n1_mid n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* n2 = nand(clk, n1, clear_n): falls on the clock edge
* min: n2 rises by clock only when the flop arms
xm5 n2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* min
xm6 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1.5 um: clear lifts n2 and so drops q within 150 ps
xm7 n2 clear_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* clock on top; 3 um: Vt mismatch 1/2.7 of a 0.42 um device, clk to q 57 ps
xm8 n2 clk n2_a vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 3 um, stack of three
xm9 n2_a n1 n2_b vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 3 um, stack of three
xm10 n2_b clear_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* n3 = nand(clk, n2, n4)
* min
xm11 n3 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* min
xm12 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* min
xm13 n3 n4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* min
xm14 n3 clk n3_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* min
xm15 n3_a n2 n3_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* min
xm16 n3_b n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* n4 = nand(n3, clear_n); d tied high drops the data input
* min
xm17 n4 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* min
xm18 n4 clear_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* min
xm19 n4 n3 n4_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* min
xm20 n4_mid clear_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* q = nand(n2, q_n): rises as n2 falls
* 8 um: twice the first 4 um, for the 4 um arbiter; later edge to dec 0.57 ns at tt (bbpd_tb)
xm21 q n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* min: on only in the reset state
xm22 q q_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 2 um: clears q in 100 ps against the 4 um arbiter and 8 um xm21; 1 um made up 2.03 ns wide at ss
xm23 q n2 q_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2 um, stack of two
xm24 q_mid q_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* q_n = nand(q, n3, clear_n)
* min
xm25 q_n q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* min
xm26 q_n n3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* min
xm27 q_n clear_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* min
xm28 q_n q q_n_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* min
xm29 q_n_a n3 q_n_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* min
xm30 q_n_b clear_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt bbpd ref fb rst_n up dn dec vdd vss

* edge flops; ref and fb each see one flop's clock
xflop_ref ref clear_n qref vdd vss bbpd_flop
xflop_fb fb clear_n qfb vdd vss bbpd_flop
* wire load
cq_ref qref vss 1f
* wire load
cq_fb qfb vss 1f

* nand arbiter: first flop to rise pulls its side low and holds the other high
* gm/ID 8 at 0.9 V and Lmin, ft 58 GHz, tables/gmid
xm1 n_ref qref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Lmin: the pair regenerates with tau near 55 ps
xm2 n_ref n_fb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input on top, fastest pull of n_ref
xm3 n_ref qref arb_ref vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4 um: a quarter of the 1 um pair's offset variance; the flops now set most of the 1 ps sigma
xm4 arb_ref n_fb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* mirror of xm1
xm5 n_fb qfb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* mirror of xm2
xm6 n_fb n_ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* mirror of xm3
xm7 n_fb qfb arb_fb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* mirror of xm4
xm8 arb_fb n_ref vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wire load
cn_ref n_ref vss 1f
* wire load
cn_fb n_fb vss 1f

* metastability filter: each pmos is fed from the other side, so a grant
* rises only once the arbiter outputs part by more than a pmos threshold
* drives one nand input in 60 ps
xm9 grant_ref n_ref n_fb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* min: holds grant low, light load on n_ref
xm10 grant_ref n_ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* mirror of xm9
xm11 grant_fb n_fb n_ref vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* mirror of xm10
xm12 grant_fb n_fb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* both flops set; two nands with swapped inputs load qref and qfb alike
* min: off the arbiter's path
xm13 both_reset_n qref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* min
xm14 both_reset_n qfb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* min
xm15 both_reset_n qref both_reset_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* min
xm16 both_reset_mid qfb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* inputs swapped against xm13..16
xm17 both_gate_n qfb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* min
xm18 both_gate_n qref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* min
xm19 both_gate_n qfb both_gate_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* min
xm20 both_gate_mid qref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 2x nmos for even edges
xm21 both both_gate_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* min
xm22 both both_gate_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reset delay: sets the up/dn width together with the flops' reset-to-q
* l 0.68: 270 ps a stage, ft 6.6 GHz at l 0.5 in tables/gmid, width 1.41 ns at tt
xm23 delay1 both_reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.68 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long l for delay
xm24 delay1 both_reset_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.68 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long l for delay
xm25 delay2 delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.68 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long l for delay
xm26 delay2 delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.68 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long l for delay
xm27 delay3 delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.68 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long l for delay
xm28 delay3 delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.68 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long l for delay
xm29 delay4 delay3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.68 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long l for delay
xm30 delay4 delay3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.68 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clear = delayed both or rst_n low
* min
xm31 clear_p delay4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* min
xm32 clear_p rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* min
xm33 clear_p delay4 clear_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* min
xm34 clear_mid rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* clear of both flops: six gates each
xm35 clear_n clear_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* fast fall of clear_n, 150 ps to q low
xm36 clear_n clear_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wire load
cclear clear_n vss 2f

* up = grant_ref and both: starts at the later edge, ends at the clear
* min
xm37 up_n grant_ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* min
xm38 up_n both vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* stack of two
xm39 up_n grant_ref up_mid vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* stack of two
xm40 up_mid both vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* 10 fF switch load in 50 ps, 2x for pmos mobility
xm41 up up_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 10 fF switch load in 50 ps
xm42 up up_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* mirror of xm37
xm43 dn_n grant_fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* mirror of xm38
xm44 dn_n both vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* mirror of xm39
xm45 dn_n grant_fb dn_mid vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* mirror of xm40
xm46 dn_mid both vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* mirror of xm41
xm47 dn dn_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mirror of xm42
xm48 dn dn_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wire load
cup up vss 2f
* wire load
cdn dn vss 2f

* dec latch: nor pair set by up, cleared by dn or rst_n
* min
xm49 rst rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* min
xm50 rst rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* stack of two
xm51 hold_n_a up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* stack of two
xm52 hold_n hold hold_n_a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* min
xm53 hold_n up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* min
xm54 hold_n hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* same pin load as xm51
xm55 hold_a dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* stack of three
xm56 hold_b hold_n hold_a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* stack of three
xm57 hold rst hold_b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* same pin load as xm53
xm58 hold dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* min
xm59 hold hold_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* min
xm60 hold rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 5 fF synchroniser input
xm61 dec hold_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 5 fF synchroniser input
xm62 dec hold_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wire load
cdec dec vss 1f
.ends
