cosim_tb: integral path and modulator in Icarus through d_cosim
* needs build/rtl/pundex_loop_cosim.vvp: make rtl
vdd vdd 0 {vdd}

* rst_n, 50 MHz clk_div and 200 MHz ck_sd through kit inverter pairs
vrst rst_src 0 pwl(0 0 100n 0 100.1n {vdd})
vdiv div_src 0 pulse(0 {vdd} 11n 80p 80p 9.92n 20n)
vsd sd_src 0 pulse(0 {vdd} 2.3n 80p 80p 2.42n 5n)

* dec a decision a clk_div cycle, 10 ns before its edge: alternate, 16 up,
* alternate, 24 down, alternate (series sources add)
vdeca deca 0 pulse(0 {vdd} 1n 80p 80p 19.92n 40n 25)
vdecu decu deca pulse(0 {vdd} 1001n 80p 80p 319.92n 1u 1)
vdecb decb decu pulse(0 {vdd} 1321n 80p 80p 19.92n 40n 6)
vdecc dec_src decb pulse(0 {vdd} 2041n 80p 80p 19.92n 40n 5)

xrst1 rst_src 0 0 vdd vdd rst_b sky130_fd_sc_hd__inv_2
xrst2 rst_b 0 0 vdd vdd rst_n sky130_fd_sc_hd__inv_2
xdiv1 div_src 0 0 vdd vdd div_b sky130_fd_sc_hd__inv_2
xdiv2 div_b 0 0 vdd vdd clk_div sky130_fd_sc_hd__inv_2
xsd1 sd_src 0 0 vdd vdd ck_sd_b sky130_fd_sc_hd__inv_2
xsd2 ck_sd_b 0 0 vdd vdd ck_sd sky130_fd_sc_hd__inv_2
xdec1 dec_src 0 0 vdd vdd dec_b sky130_fd_sc_hd__inv_2
xdec2 dec_b 0 0 vdd vdd dec sky130_fd_sc_hd__inv_2

* logic: preset 80.25, ki 5 (1/8 unit a cycle), held 30 cycles after the load
aadc [rst_n clk_div ck_sd dec] [drst ddiv dcksd ddec] to_logic
.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
alogic [drst ddiv dcksd ddec] [ dt0 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14
+ dt15 dt16 dt17 dt18 dt19 dt20 dt21 dt22 dt23 dt24 dt25 dt26 dt27 dt28 dt29 dt30 dt31 dt32 dt33
+ dt34 dt35 dt36 dt37 dt38 dt39 dt40 dt41 dt42 dt43 dt44 dt45 dt46 dt47 dt48 dt49 dt50 dt51 dt52
+ dt53 dt54 dt55 dt56 dt57 dt58 dt59 dt60 dt61 dt62 dt63 dt64 dt65 dt66 dt67 dt68 dt69 dt70 dt71
+ dt72 dt73 dt74 dt75 dt76 dt77 dt78 dt79 dt80 dt81 dt82 dt83 dt84 dt85 dt86 dt87 dt88 dt89 dt90
+ dt91 dt92 dt93 dt94 dt95 dt96 dt97 dt98 dt99 dt100 dt101 dt102 dt103 dt104 dt105 dt106 dt107 dt108
+ dt109 dt110 dt111 dt112 dt113 dt114 dt115 dt116 dt117 dt118 dt119 dt120 dt121 dt122 dt123 dt124
+ dt125 dt126 dsd ] pundex_logic
.model pundex_logic d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/pundex_loop_cosim.vvp" "+preset=5040" "+ki=5" "+freeze_cycles=30"]
adac [ dt0 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 dt15 dt16 dt17 dt18 dt19
+ dt20 dt21 dt22 dt23 dt24 dt25 dt26 dt27 dt28 dt29 dt30 dt31 dt32 dt33 dt34 dt35 dt36 dt37 dt38
+ dt39 dt40 dt41 dt42 dt43 dt44 dt45 dt46 dt47 dt48 dt49 dt50 dt51 dt52 dt53 dt54 dt55 dt56 dt57
+ dt58 dt59 dt60 dt61 dt62 dt63 dt64 dt65 dt66 dt67 dt68 dt69 dt70 dt71 dt72 dt73 dt74 dt75 dt76
+ dt77 dt78 dt79 dt80 dt81 dt82 dt83 dt84 dt85 dt86 dt87 dt88 dt89 dt90 dt91 dt92 dt93 dt94 dt95
+ dt96 dt97 dt98 dt99 dt100 dt101 dt102 dt103 dt104 dt105 dt106 dt107 dt108 dt109 dt110 dt111 dt112
+ dt113 dt114 dt115 dt116 dt117 dt118 dt119 dt120 dt121 dt122 dt123 dt124 dt125 dt126 dsd ]
+ [ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25
+ t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49
+ t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64 t65 t66 t67 t68 t69 t70 t71 t72 t73
+ t74 t75 t76 t77 t78 t79 t80 t81 t82 t83 t84 t85 t86 t87 t88 t89 t90 t91 t92 t93 t94 t95 t96 t97
+ t98 t99 t100 t101 t102 t103 t104 t105 t106 t107 t108 t109 t110 t111 t112 t113 t114 t115 t116 t117
+ t118 t119 t120 t121 t122 t123 t124 t125 t126 sd ] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=80p t_fall=80p)

* units on
bones ones 0 v=(1/{vdd})*( v(t0) + v(t1) + v(t2) + v(t3) + v(t4) + v(t5) + v(t6) + v(t7) + v(t8) +
+ v(t9) + v(t10) + v(t11) + v(t12) + v(t13) + v(t14) + v(t15) + v(t16) + v(t17) + v(t18) + v(t19) +
+ v(t20) + v(t21) + v(t22) + v(t23) + v(t24) + v(t25) + v(t26) + v(t27) + v(t28) + v(t29) + v(t30) +
+ v(t31) + v(t32) + v(t33) + v(t34) + v(t35) + v(t36) + v(t37) + v(t38) + v(t39) + v(t40) + v(t41) +
+ v(t42) + v(t43) + v(t44) + v(t45) + v(t46) + v(t47) + v(t48) + v(t49) + v(t50) + v(t51) + v(t52) +
+ v(t53) + v(t54) + v(t55) + v(t56) + v(t57) + v(t58) + v(t59) + v(t60) + v(t61) + v(t62) + v(t63) +
+ v(t64) + v(t65) + v(t66) + v(t67) + v(t68) + v(t69) + v(t70) + v(t71) + v(t72) + v(t73) + v(t74) +
+ v(t75) + v(t76) + v(t77) + v(t78) + v(t79) + v(t80) + v(t81) + v(t82) + v(t83) + v(t84) + v(t85) +
+ v(t86) + v(t87) + v(t88) + v(t89) + v(t90) + v(t91) + v(t92) + v(t93) + v(t94) + v(t95) + v(t96) +
+ v(t97) + v(t98) + v(t99) + v(t100) + v(t101) + v(t102) + v(t103) + v(t104) + v(t105) + v(t106) +
+ v(t107) + v(t108) + v(t109) + v(t110) + v(t111) + v(t112) + v(t113) + v(t114) + v(t115) +
+ v(t116) + v(t117) + v(t118) + v(t119) + v(t120) + v(t121) + v(t122) + v(t123) + v(t124) +
+ v(t125) + v(t126))

.tran 0.5n 2.25u
.meas tran ones_reset find v(ones) at=90n
.meas tran sd_reset_max max v(sd) from=0 to=90n
.meas tran t_release when v(rst_n)={0.5*vdd} rise=1
.meas tran t_loaded when v(ones)=72 rise=1
.meas tran load_ns param='(t_loaded-t_release)*1e9'
.meas tran ones_preset find v(ones) at=700n
.meas tran top_on_preset find v(t79) at=700n
.meas tran next_off_preset find v(t80) at=700n
* 64 ck_sd cycles: 16 carries at a quarter
.meas tran sd_avg avg v(sd) from=300n to=620n
.meas tran sd_duty param='sd_avg/vdd'
* 16 up: +2 units; 24 down: -3 units
.meas tran ones_up find v(ones) at=1.5u
.meas tran ones_down find v(ones) at=2.2u
.end
