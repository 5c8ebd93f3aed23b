* div_prog

* tspc flip-flop, rising edge, rst high clears q without a clock
.subckt div_dff d ck rst q vdd vss wo=1

* sampling stage, open while ck low
* minimum stack widths; input load 1.5 um so a mux or a 0.5 driver steers it
xm1 a d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2 n1 ck a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3 n1 d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* precharged stage
* series pmos doubled to precharge within half a 2.4 GHz period
xm4 b ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm5 n2 rst b vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* Stage 2 is made stronger than the latch below it: n2 must fall before the latch stack drags qb down
* at each ck rise. With 1 um here qb dipped to 1.07 V, with 1.5 um to 1.21 V.
xm6 n2 n1 c vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm7 c ck vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* reset pull-down, static, no speed needed
xm8 n2 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output latch, sized for a 1 FO4 (70 ps at tt, tables/delay) fall of qb
xm9 qb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm10 qb ck e vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm11 e n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* driver, wo from the load: 0.5 inside the ring, 2 for the outputs
xm12 q qb vdd vdd sky130_fd_pr__pfet_01v8 w={2*wo} l=0.15 ad={0.58*wo} as={0.58*wo} pd={4*wo+0.58} ps={4*wo+0.58}
xm13 q qb vss vss sky130_fd_pr__nfet_01v8 w={wo} l=0.15 ad={0.29*wo} as={0.29*wo} pd={2*wo+0.58} ps={2*wo+0.58}
.ends div_dff

* static select: out = sel ? a1 : a0
* 0.84 um gates keep the pass delay under half an FO4 into a 1.5 um flop input
.subckt div_mux a0 a1 sel selb out vdd vss
xn0 out selb a0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp0 out sel a0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn1 out sel a1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp1 out selb a1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends div_mux

.subckt div_inv a y vdd vss wn=0.5
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={2*wn} l=0.15 ad={0.58*wn} as={0.58*wn} pd={4*wn+0.58} ps={4*wn+0.58}
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends div_inv

.subckt div_prog ck n0 n1 n2 n3 n4 rst_n win fb clk_div ck_sd cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9 vdd vss

* clock buffer for the ring, the /4 and the reset flops
* 14 flops load ckr with about 100 fF: fanout 4 from a 1 um input, 2 stages
xbuf1 ck ckn vdd vss div_inv wn=1
xbuf2 ckn ckr vdd vss div_inv wn=4
* wire load
cckr ckr vss 20f

* reset: cleared at once, released two ck edges later
* minimum input inverter, slow path
xrstin rst_n rsta vdd vss div_inv wn=0.42
xsync1 vdd ckr rsta sync1 vdd vss div_dff wo=0.5
xsync2 sync1 ckr rsta sync2 vdd vss div_dff wo=0.5
* the reset gates of ten flops (the /4 takes none), released well inside one ck period
xrst sync2 rst vdd vss div_inv wn=1.5

* ratio decode, static; n4 set means 16, else 8 + n[2:0] (n3 is not needed)
xdn2 n2 vss vss vdd vdd n2b sky130_fd_sc_hd__inv_1
xdn0 n0 vss vss vdd vdd n0b sky130_fd_sc_hd__inv_1
xdx10 n1 n0 vss vss vdd vdd x10 sky130_fd_sc_hd__xor2_1
xdq10 n1 n0 vss vss vdd vdd q10 sky130_fd_sc_hd__xnor2_1
xdq21 n2 n1 vss vss vdd vdd q21 sky130_fd_sc_hd__xnor2_1
xds4 n4 n2 n1 n0 vss vss vdd vdd sel4 sky130_fd_sc_hd__nor4_1
xds3 n4 n2 q10 vss vss vdd vdd sel3 sky130_fd_sc_hd__nor3_1
xds2 n4 x10 q21 vss vss vdd vdd sel2 sky130_fd_sc_hd__nor3_1
xds1 n4 n2b q10 vss vss vdd vdd sel1 sky130_fd_sc_hd__nor3_1
xdodd n4 n0b vss vss vdd vdd odd sky130_fd_sc_hd__nor2_1
xdb4 sel4 vss vss vdd vdd sel4b sky130_fd_sc_hd__inv_1
xdb3 sel3 vss vss vdd vdd sel3b sky130_fd_sc_hd__inv_1
xdb2 sel2 vss vss vdd vdd sel2b sky130_fd_sc_hd__inv_1
xdb1 sel1 vss vss vdd vdd sel1b sky130_fd_sc_hd__inv_1

* johnson ring of ceil(N/2) stages, entered at stage 8-ceil(N/2), always read at q7
* Odd N closes the ring through a nor of q7 and q6, which drops one ck period a turn.
* Raising N while running can leave the ring in a parasitic state, so raise N only in reset. Lowering it is safe.
* feed is on the loop that sets fmax: 3 um pmos for two in series, 1 um nmos, fanout 5
xfp1 fp q7 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfp2 feed odd fp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfp3 feed q6 fp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfn1 feed q7 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfn2 feed odd fn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfn3 fn q6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wire load
cfeed feed vss 5f

xr0 feed ckr rst q0 vdd vss div_dff wo=0.5
xsel1 q0 feed sel1 sel1b d1 vdd vss div_mux
xr1 d1 ckr rst q1 vdd vss div_dff wo=0.5
xsel2 q1 feed sel2 sel2b d2 vdd vss div_mux
xr2 d2 ckr rst q2 vdd vss div_dff wo=0.5
xsel3 q2 feed sel3 sel3b d3 vdd vss div_mux
xr3 d3 ckr rst q3 vdd vss div_dff wo=0.5
xsel4 q3 feed sel4 sel4b d4 vdd vss div_mux
xr4 d4 ckr rst q4 vdd vss div_dff wo=0.5
xr5 q4 ckr rst q5 vdd vss div_dff wo=0.5
xr6 q5 ckr rst q6 vdd vss div_dff wo=0.5
xr7 q6 ckr rst q7 vdd vss div_dff wo=0.5

* outputs: fb retimed on ck itself, clk_div its complement floor(N/2) periods on
* wo 2 drives 12 fF of detector input and wire in about 1 FO4
xfb q7 ck rst fb vdd vss div_dff wo=2
* minimum inverter, one flop input
xq7b q7 q7b vdd vss div_inv wn=0.5
* wo 2 for the logic's clock root
xdiv q7b ckr rst clk_div vdd vss div_dff wo=2

* ck/4, two-stage johnson, with no reset: ck_sd runs whenever ck does, so the loss-of-reference
* watchdog keeps its clock while the logic holds the divider for a restart; a two-stage johnson ring
* has no parasitic state to leave
xsd0 sdb ckr vss sd0 vdd vss div_dff wo=0.5
* wo 2 for the modulator clock root and the window counter
xsd1 sd0 ckr vss ck_sd vdd vss div_dff wo=2
xsdb ck_sd sdb vdd vss div_inv wn=0.5

* window counter on ck_sd: cleared while win is high and not yet seen, gated two flops after win
* The count settles two ck_sd periods plus the ripple after win falls: read it a few reference cycles later.
xw1 ck_sd win vss vss vdd vdd win1 sky130_fd_sc_hd__dfxtp_1
xw2 ck_sd win1 vss vss vdd vdd win2 sky130_fd_sc_hd__dfxtp_1
xclr win1 win vss vss vdd vdd clr_n sky130_fd_sc_hd__nand2b_1
xgate ck_sd win2 vss vss vdd vdd gck sky130_fd_sc_hd__dlclkp_1
xc0 gck c0n clr_n vss vss vdd vdd cnt0 c0n sky130_fd_sc_hd__dfrbp_1
xc1 c0n c1n clr_n vss vss vdd vdd cnt1 c1n sky130_fd_sc_hd__dfrbp_1
xc2 c1n c2n clr_n vss vss vdd vdd cnt2 c2n sky130_fd_sc_hd__dfrbp_1
xc3 c2n c3n clr_n vss vss vdd vdd cnt3 c3n sky130_fd_sc_hd__dfrbp_1
xc4 c3n c4n clr_n vss vss vdd vdd cnt4 c4n sky130_fd_sc_hd__dfrbp_1
xc5 c4n c5n clr_n vss vss vdd vdd cnt5 c5n sky130_fd_sc_hd__dfrbp_1
xc6 c5n c6n clr_n vss vss vdd vdd cnt6 c6n sky130_fd_sc_hd__dfrbp_1
xc7 c6n c7n clr_n vss vss vdd vdd cnt7 c7n sky130_fd_sc_hd__dfrbp_1
xc8 c7n c8n clr_n vss vss vdd vdd cnt8 c8n sky130_fd_sc_hd__dfrbp_1
xc9 c8n c9n clr_n vss vss vdd vdd cnt9 c9n sky130_fd_sc_hd__dfrbp_1
.ends div_prog
