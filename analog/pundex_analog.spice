* pundex analog top
.subckt pundex_analog vpwr vgnd ref en rst_n n0 n1 n2 n3 n4 kp0 kp1 kp2 b0 b1 b2 b3 b4 b5
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64 t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79 t80 t81 t82 t83 t84 t85 t86 t87 t88 t89 t90 t91 t92 t93 t94 t95 t96 t97 t98 t99 t100 t101 t102 t103 t104 t105 t106 t107 t108 t109 t110 t111 t112 t113 t114 t115 t116 t117 t118 t119 t120 t121 t122 t123 t124 t125 t126
+ sd win gate_en dco_en clk_out gate_on bias_ok dec clk_div ck_sd fb up dn
+ cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9
+ vring

* supply nets are not called vdd here: ngspice replaces a node named like a
* parameter by the parameter's text on an instance line of over about 98 nodes
xbias en pb pcas nb bias_ok vpwr vgnd bias_gen

* frequency: band and integral DACs into the ring supply
xband b0 b1 b2 b3 b4 b5 pb pcas vring vpwr vgnd dac_band
xint t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64 t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79 t80 t81 t82 t83 t84 t85 t86 t87 t88 t89 t90 t91 t92 t93 t94 t95 t96 t97 t98 t99 t100 t101 t102 t103 t104 t105 t106 t107 t108 t109 t110 t111 t112 t113 t114 t115 t116 t117 t118 t119 t120 t121 t122 t123 t124 t125 t126
+ sd pb pcas vring vpwr vgnd dac_int
xdco vring dco_en up dn kp0 kp1 kp2 pb nb ph_p ph_n vpwr vgnd dco_core

xrestore ph_p ph_n ck ckb vpwr vgnd level_restore
xdiv ck n0 n1 n2 n3 n4 rst_n win fb clk_div ck_sd cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9 vpwr vgnd div_prog
xpd ref fb rst_n up dn dec vpwr vgnd bbpd
xout ck ckb gate_en rst_n clk_out gate_on vpwr vgnd out_buf
.ends pundex_analog
