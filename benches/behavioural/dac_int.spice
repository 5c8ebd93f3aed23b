* dac_int, behavioural: 127 thermometer units and the modulator unit
.subckt dac_int t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64 t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79 t80 t81 t82 t83 t84 t85 t86 t87 t88 t89 t90 t91 t92 t93 t94 t95 t96 t97 t98 t99 t100 t101 t102 t103 t104 t105 t106 t107 t108 t109 t110 t111 t112 t113 t114 t115 t116 t117 t118 t119 t120 t121 t122 t123 t124 t125 t126 sd pb pcas vring vpwr vgnd
.param iunit=0.926u
bint vpwr vring i={iunit}*(8*{vdd} + v(t0) + v(t1) + v(t2) + v(t3) + v(t4) + v(t5) + v(t6) + v(t7) + v(t8) + v(t9) + v(t10) + v(t11) + v(t12) + v(t13) + v(t14) + v(t15) + v(t16) + v(t17) + v(t18) + v(t19) + v(t20) + v(t21) + v(t22) + v(t23) + v(t24) + v(t25) + v(t26) + v(t27) + v(t28) + v(t29) + v(t30) + v(t31) + v(t32) + v(t33) + v(t34) + v(t35) + v(t36) + v(t37) + v(t38) + v(t39) + v(t40) + v(t41) + v(t42) + v(t43) + v(t44) + v(t45) + v(t46) + v(t47) + v(t48) + v(t49) + v(t50) + v(t51) + v(t52) + v(t53) + v(t54) + v(t55) + v(t56) + v(t57) + v(t58) + v(t59) + v(t60) + v(t61) + v(t62) + v(t63) + v(t64) + v(t65) + v(t66) + v(t67) + v(t68) + v(t69) + v(t70) + v(t71) + v(t72) + v(t73) + v(t74) + v(t75) + v(t76) + v(t77) + v(t78) + v(t79) + v(t80) + v(t81) + v(t82) + v(t83) + v(t84) + v(t85) + v(t86) + v(t87) + v(t88) + v(t89) + v(t90) + v(t91) + v(t92) + v(t93) + v(t94) + v(t95) + v(t96) + v(t97) + v(t98) + v(t99) + v(t100) + v(t101) + v(t102) + v(t103) + v(t104) + v(t105) + v(t106) + v(t107) + v(t108) + v(t109) + v(t110) + v(t111) + v(t112) + v(t113) + v(t114) + v(t115) + v(t116) + v(t117) + v(t118) + v(t119) + v(t120) + v(t121) + v(t122) + v(t123) + v(t124) + v(t125) + v(t126) + v(sd))/{vdd}*min(max((v(vpwr)-v(vring))/0.2,0),1)
.ends dac_int
