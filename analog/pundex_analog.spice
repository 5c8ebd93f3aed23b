* pundex analog top
.subckt pundex_analog vpwr vgnd ref_in en rst_n n0 n1 n2 n3 n4 kp0 kp1 kp2 b0 b1 b2 b3 b4 b5
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64 t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79 t80 t81 t82 t83 t84 t85 t86 t87 t88 t89 t90 t91 t92 t93 t94 t95 t96 t97 t98 t99 t100 t101 t102 t103 t104 t105 t106 t107 t108 t109 t110 t111 t112 t113 t114 t115 t116 t117 t118 t119 t120 t121 t122 t123 t124 t125 t126
+ sd win cal gate_en dco_en clk_out gate_on bias_ok dec clk_div ck_sd fb up dn
+ cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9
+ vring

* supply nets are not called vdd here: ngspice replaces a node named like a
* parameter by the parameter's text on an instance line of over about 98 nodes
xbias en pb pcas nb bias_ok vpwr vgnd bias_gen

* frequency: band and integral DACs into the ring supply
xband b0 b1 b2 b3 b4 b5 cal pb pcas vring vpwr vgnd dac_band
xint t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64 t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79 t80 t81 t82 t83 t84 t85 t86 t87 t88 t89 t90 t91 t92 t93 t94 t95 t96 t97 t98 t99 t100 t101 t102 t103 t104 t105 t106 t107 t108 t109 t110 t111 t112 t113 t114 t115 t116 t117 t118 t119 t120 t121 t122 t123 t124 t125 t126
+ sd cal pb pcas vring vpwr vgnd dac_int
xdco vring dco_en up dn kp0 kp1 kp2 pb nb ph_p ph_n vpwr vgnd dco_core

xrestore ph_p ph_n ck ckb vpwr vgnd level_restore
xdiv ck n0 n1 n2 n3 n4 rst_n win fb clk_div ck_sd cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9 vpwr vgnd div_prog
* ref enters through a copy of fb's last stage in div_prog and drives its wire to the detector as fb
* does: the detector decides where its two inputs cross at one edge rate (design notes, Detector)
xref_stage ref_in ref vpwr vgnd ref_stage
xpd ref fb rst_n up dn dec vpwr vgnd bbpd
xout ck ckb gate_en rst_n clk_out gate_on vpwr vgnd out_buf

* wire loads between the blocks' pins, from the floorplan of the analog top
* (scripts/floorplan.py prints these lines): metal2 and metal3 with a neighbour each side come to
* 0.272 fF/um, 0.301 at bus pitch, the 5 um metal4 vring strap to 0.115
cw_vring vring vgnd 17.3f $ 150 um of 5 um metal4 strap
cw_ph_p ph_p vgnd 11.7f $ 43 um
cw_ph_n ph_n vgnd 11.7f $ 43 um, run beside ph_p for one load
cw_ck ck vgnd 29.8f $ 109 um
cw_ckb ckb vgnd 29.8f $ 109 um, run beside ck for one load
cw_fb fb vgnd 11.4f $ 42 um, run beside ref for one load
cw_ref ref vgnd 11.4f $ 42 um
cw_up up vgnd 9.1f $ 34 um
cw_dn dn vgnd 9.1f $ 34 um, run beside up for one load
cw_dec dec vgnd 11.4f $ 42 um
cw_clk_div clk_div vgnd 4.4f $ 16 um
cw_ck_sd ck_sd vgnd 4.4f $ 16 um
cw_pb pb vgnd 85.7f $ 315 um
cw_pcas pcas vgnd 45.7f $ 168 um
cw_nb nb vgnd 53.1f $ 195 um

* t0..t126, sd: 16 um each from dac_int to the logic
cw_t0 t0 vgnd 4.8f
cw_t1 t1 vgnd 4.8f
cw_t2 t2 vgnd 4.8f
cw_t3 t3 vgnd 4.8f
cw_t4 t4 vgnd 4.8f
cw_t5 t5 vgnd 4.8f
cw_t6 t6 vgnd 4.8f
cw_t7 t7 vgnd 4.8f
cw_t8 t8 vgnd 4.8f
cw_t9 t9 vgnd 4.8f
cw_t10 t10 vgnd 4.8f
cw_t11 t11 vgnd 4.8f
cw_t12 t12 vgnd 4.8f
cw_t13 t13 vgnd 4.8f
cw_t14 t14 vgnd 4.8f
cw_t15 t15 vgnd 4.8f
cw_t16 t16 vgnd 4.8f
cw_t17 t17 vgnd 4.8f
cw_t18 t18 vgnd 4.8f
cw_t19 t19 vgnd 4.8f
cw_t20 t20 vgnd 4.8f
cw_t21 t21 vgnd 4.8f
cw_t22 t22 vgnd 4.8f
cw_t23 t23 vgnd 4.8f
cw_t24 t24 vgnd 4.8f
cw_t25 t25 vgnd 4.8f
cw_t26 t26 vgnd 4.8f
cw_t27 t27 vgnd 4.8f
cw_t28 t28 vgnd 4.8f
cw_t29 t29 vgnd 4.8f
cw_t30 t30 vgnd 4.8f
cw_t31 t31 vgnd 4.8f
cw_t32 t32 vgnd 4.8f
cw_t33 t33 vgnd 4.8f
cw_t34 t34 vgnd 4.8f
cw_t35 t35 vgnd 4.8f
cw_t36 t36 vgnd 4.8f
cw_t37 t37 vgnd 4.8f
cw_t38 t38 vgnd 4.8f
cw_t39 t39 vgnd 4.8f
cw_t40 t40 vgnd 4.8f
cw_t41 t41 vgnd 4.8f
cw_t42 t42 vgnd 4.8f
cw_t43 t43 vgnd 4.8f
cw_t44 t44 vgnd 4.8f
cw_t45 t45 vgnd 4.8f
cw_t46 t46 vgnd 4.8f
cw_t47 t47 vgnd 4.8f
cw_t48 t48 vgnd 4.8f
cw_t49 t49 vgnd 4.8f
cw_t50 t50 vgnd 4.8f
cw_t51 t51 vgnd 4.8f
cw_t52 t52 vgnd 4.8f
cw_t53 t53 vgnd 4.8f
cw_t54 t54 vgnd 4.8f
cw_t55 t55 vgnd 4.8f
cw_t56 t56 vgnd 4.8f
cw_t57 t57 vgnd 4.8f
cw_t58 t58 vgnd 4.8f
cw_t59 t59 vgnd 4.8f
cw_t60 t60 vgnd 4.8f
cw_t61 t61 vgnd 4.8f
cw_t62 t62 vgnd 4.8f
cw_t63 t63 vgnd 4.8f
cw_t64 t64 vgnd 4.8f
cw_t65 t65 vgnd 4.8f
cw_t66 t66 vgnd 4.8f
cw_t67 t67 vgnd 4.8f
cw_t68 t68 vgnd 4.8f
cw_t69 t69 vgnd 4.8f
cw_t70 t70 vgnd 4.8f
cw_t71 t71 vgnd 4.8f
cw_t72 t72 vgnd 4.8f
cw_t73 t73 vgnd 4.8f
cw_t74 t74 vgnd 4.8f
cw_t75 t75 vgnd 4.8f
cw_t76 t76 vgnd 4.8f
cw_t77 t77 vgnd 4.8f
cw_t78 t78 vgnd 4.8f
cw_t79 t79 vgnd 4.8f
cw_t80 t80 vgnd 4.8f
cw_t81 t81 vgnd 4.8f
cw_t82 t82 vgnd 4.8f
cw_t83 t83 vgnd 4.8f
cw_t84 t84 vgnd 4.8f
cw_t85 t85 vgnd 4.8f
cw_t86 t86 vgnd 4.8f
cw_t87 t87 vgnd 4.8f
cw_t88 t88 vgnd 4.8f
cw_t89 t89 vgnd 4.8f
cw_t90 t90 vgnd 4.8f
cw_t91 t91 vgnd 4.8f
cw_t92 t92 vgnd 4.8f
cw_t93 t93 vgnd 4.8f
cw_t94 t94 vgnd 4.8f
cw_t95 t95 vgnd 4.8f
cw_t96 t96 vgnd 4.8f
cw_t97 t97 vgnd 4.8f
cw_t98 t98 vgnd 4.8f
cw_t99 t99 vgnd 4.8f
cw_t100 t100 vgnd 4.8f
cw_t101 t101 vgnd 4.8f
cw_t102 t102 vgnd 4.8f
cw_t103 t103 vgnd 4.8f
cw_t104 t104 vgnd 4.8f
cw_t105 t105 vgnd 4.8f
cw_t106 t106 vgnd 4.8f
cw_t107 t107 vgnd 4.8f
cw_t108 t108 vgnd 4.8f
cw_t109 t109 vgnd 4.8f
cw_t110 t110 vgnd 4.8f
cw_t111 t111 vgnd 4.8f
cw_t112 t112 vgnd 4.8f
cw_t113 t113 vgnd 4.8f
cw_t114 t114 vgnd 4.8f
cw_t115 t115 vgnd 4.8f
cw_t116 t116 vgnd 4.8f
cw_t117 t117 vgnd 4.8f
cw_t118 t118 vgnd 4.8f
cw_t119 t119 vgnd 4.8f
cw_t120 t120 vgnd 4.8f
cw_t121 t121 vgnd 4.8f
cw_t122 t122 vgnd 4.8f
cw_t123 t123 vgnd 4.8f
cw_t124 t124 vgnd 4.8f
cw_t125 t125 vgnd 4.8f
cw_t126 t126 vgnd 4.8f
cw_sd sd vgnd 4.8f

* b0..b5: 174 um each from dac_band to the logic
cw_b0 b0 vgnd 52.5f
cw_b1 b1 vgnd 52.5f
cw_b2 b2 vgnd 52.5f
cw_b3 b3 vgnd 52.5f
cw_b4 b4 vgnd 52.5f
cw_b5 b5 vgnd 52.5f

* kp0..kp2: 77 um each from dco_core to the logic
cw_kp0 kp0 vgnd 23.1f
cw_kp1 kp1 vgnd 23.1f
cw_kp2 kp2 vgnd 23.1f

* n0..n4: 16 um each from div_prog to the logic
cw_n0 n0 vgnd 4.8f
cw_n1 n1 vgnd 4.8f
cw_n2 n2 vgnd 4.8f
cw_n3 n3 vgnd 4.8f
cw_n4 n4 vgnd 4.8f
.ends pundex_analog

* the reference's stage at the analog top's ref pin: div_dff's output path in div_prog at wo=2,
* so ref leaves it on fb's edge into the same wire and detector input
* (with the loop bench's ref buffer and fb from div_dff, 11.4 fF each, the detector decided at +9.06 ps
* of pin skew at tt; through this stage at -0.06 ps, and at -0.06 to +0.31 ps from a sharp kit inv_2 to
* a bench buffer into 40 fF ahead of it)
.subckt ref_stage a y vdd vss
xm1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5 um: div_dff's qb pull-up xm9
xm2 m a m_s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: div_dff's qb pull-down xm10, the clock on top
xm3 m_s vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: div_dff's xm11, held on as xm11 is while fb rises
xm4 y m vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um: div_dff's driver pfet xm12 at wo=2
xm5 y m vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: div_dff's driver nfet xm13 at wo=2
.ends ref_stage
