* dac_int
* unit cell: the switch sits on the drain side so the source stays at vss;
* while the switch is open the dump device holds the drain near 0.43 V, so the
* source stays saturated and reopening the switch draws little charge from sum
.subckt dac_int_unit t sum nbias dump_bias vdd vss
xswitch sum t drain vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min size, mV drop at 1 uA
xsource drain nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ 0.93 uA at gm/ID 4.7; 4 um2: sigma 1.2 % in tt_mm
xdump vdd dump_bias drain vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min size follower; 0.19 V under sum it leaks 0.16 % of a unit
.ends dac_int_unit

* nmos units sink from a cascoded pmos mirror that feeds vring: the units need no
* inverters, match in strong inversion with headroom to spare, and the one
* output mirror keeps the whole compliance budget
.subckt dac_int t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ t64 t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79
+ t80 t81 t82 t83 t84 t85 t86 t87 t88 t89 t90 t91 t92 t93 t94 t95
+ t96 t97 t98 t99 t100 t101 t102 t103 t104 t105 t106 t107 t108 t109 t110 t111
+ t112 t113 t114 t115 t116 t117 t118 t119 t120 t121 t122 t123 t124 t125 t126 sd
+ pb pcas vring vdd vss

* unit bias
xfeed nbias pb vdd vdd sky130_fd_pr__pfet_01v8 w=6.45 l=1 ad=1.87 as=1.87 pd=13.48 ps=13.48 $ 1.61 x pb: unit = band lsb / 16 at the units' lower vds
xdiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58 m=16 mult=16 $ 16 unit sources
xstanding sum nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58 m=8 mult=8 $ 8 units always on keep the mirror awake at code 0

* dump bias: the dump device's gate sits one 4x replica vgs over a 0.47 V floor,
* so an open unit's drain rests 0.19 V under the lowest sum (full code, ff)
xdump_feed dump_bias pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 0.9 uA from pb, about one unit
xdump_replica dump_bias dump_bias floor vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4 mult=4 $ 4x xdump at one unit: an open drain rests 40 mV under the floor
xdump_floor floor floor vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.23 A/m, gm/ID 21 at L 1, tables/gmid: 0.47 V tt, 0.42 V ss, 0.51 V ff

* 127 thermometer units and the modulator unit
xunit0 t0 sum nbias dump_bias vdd vss dac_int_unit
xunit1 t1 sum nbias dump_bias vdd vss dac_int_unit
xunit2 t2 sum nbias dump_bias vdd vss dac_int_unit
xunit3 t3 sum nbias dump_bias vdd vss dac_int_unit
xunit4 t4 sum nbias dump_bias vdd vss dac_int_unit
xunit5 t5 sum nbias dump_bias vdd vss dac_int_unit
xunit6 t6 sum nbias dump_bias vdd vss dac_int_unit
xunit7 t7 sum nbias dump_bias vdd vss dac_int_unit
xunit8 t8 sum nbias dump_bias vdd vss dac_int_unit
xunit9 t9 sum nbias dump_bias vdd vss dac_int_unit
xunit10 t10 sum nbias dump_bias vdd vss dac_int_unit
xunit11 t11 sum nbias dump_bias vdd vss dac_int_unit
xunit12 t12 sum nbias dump_bias vdd vss dac_int_unit
xunit13 t13 sum nbias dump_bias vdd vss dac_int_unit
xunit14 t14 sum nbias dump_bias vdd vss dac_int_unit
xunit15 t15 sum nbias dump_bias vdd vss dac_int_unit
xunit16 t16 sum nbias dump_bias vdd vss dac_int_unit
xunit17 t17 sum nbias dump_bias vdd vss dac_int_unit
xunit18 t18 sum nbias dump_bias vdd vss dac_int_unit
xunit19 t19 sum nbias dump_bias vdd vss dac_int_unit
xunit20 t20 sum nbias dump_bias vdd vss dac_int_unit
xunit21 t21 sum nbias dump_bias vdd vss dac_int_unit
xunit22 t22 sum nbias dump_bias vdd vss dac_int_unit
xunit23 t23 sum nbias dump_bias vdd vss dac_int_unit
xunit24 t24 sum nbias dump_bias vdd vss dac_int_unit
xunit25 t25 sum nbias dump_bias vdd vss dac_int_unit
xunit26 t26 sum nbias dump_bias vdd vss dac_int_unit
xunit27 t27 sum nbias dump_bias vdd vss dac_int_unit
xunit28 t28 sum nbias dump_bias vdd vss dac_int_unit
xunit29 t29 sum nbias dump_bias vdd vss dac_int_unit
xunit30 t30 sum nbias dump_bias vdd vss dac_int_unit
xunit31 t31 sum nbias dump_bias vdd vss dac_int_unit
xunit32 t32 sum nbias dump_bias vdd vss dac_int_unit
xunit33 t33 sum nbias dump_bias vdd vss dac_int_unit
xunit34 t34 sum nbias dump_bias vdd vss dac_int_unit
xunit35 t35 sum nbias dump_bias vdd vss dac_int_unit
xunit36 t36 sum nbias dump_bias vdd vss dac_int_unit
xunit37 t37 sum nbias dump_bias vdd vss dac_int_unit
xunit38 t38 sum nbias dump_bias vdd vss dac_int_unit
xunit39 t39 sum nbias dump_bias vdd vss dac_int_unit
xunit40 t40 sum nbias dump_bias vdd vss dac_int_unit
xunit41 t41 sum nbias dump_bias vdd vss dac_int_unit
xunit42 t42 sum nbias dump_bias vdd vss dac_int_unit
xunit43 t43 sum nbias dump_bias vdd vss dac_int_unit
xunit44 t44 sum nbias dump_bias vdd vss dac_int_unit
xunit45 t45 sum nbias dump_bias vdd vss dac_int_unit
xunit46 t46 sum nbias dump_bias vdd vss dac_int_unit
xunit47 t47 sum nbias dump_bias vdd vss dac_int_unit
xunit48 t48 sum nbias dump_bias vdd vss dac_int_unit
xunit49 t49 sum nbias dump_bias vdd vss dac_int_unit
xunit50 t50 sum nbias dump_bias vdd vss dac_int_unit
xunit51 t51 sum nbias dump_bias vdd vss dac_int_unit
xunit52 t52 sum nbias dump_bias vdd vss dac_int_unit
xunit53 t53 sum nbias dump_bias vdd vss dac_int_unit
xunit54 t54 sum nbias dump_bias vdd vss dac_int_unit
xunit55 t55 sum nbias dump_bias vdd vss dac_int_unit
xunit56 t56 sum nbias dump_bias vdd vss dac_int_unit
xunit57 t57 sum nbias dump_bias vdd vss dac_int_unit
xunit58 t58 sum nbias dump_bias vdd vss dac_int_unit
xunit59 t59 sum nbias dump_bias vdd vss dac_int_unit
xunit60 t60 sum nbias dump_bias vdd vss dac_int_unit
xunit61 t61 sum nbias dump_bias vdd vss dac_int_unit
xunit62 t62 sum nbias dump_bias vdd vss dac_int_unit
xunit63 t63 sum nbias dump_bias vdd vss dac_int_unit
xunit64 t64 sum nbias dump_bias vdd vss dac_int_unit
xunit65 t65 sum nbias dump_bias vdd vss dac_int_unit
xunit66 t66 sum nbias dump_bias vdd vss dac_int_unit
xunit67 t67 sum nbias dump_bias vdd vss dac_int_unit
xunit68 t68 sum nbias dump_bias vdd vss dac_int_unit
xunit69 t69 sum nbias dump_bias vdd vss dac_int_unit
xunit70 t70 sum nbias dump_bias vdd vss dac_int_unit
xunit71 t71 sum nbias dump_bias vdd vss dac_int_unit
xunit72 t72 sum nbias dump_bias vdd vss dac_int_unit
xunit73 t73 sum nbias dump_bias vdd vss dac_int_unit
xunit74 t74 sum nbias dump_bias vdd vss dac_int_unit
xunit75 t75 sum nbias dump_bias vdd vss dac_int_unit
xunit76 t76 sum nbias dump_bias vdd vss dac_int_unit
xunit77 t77 sum nbias dump_bias vdd vss dac_int_unit
xunit78 t78 sum nbias dump_bias vdd vss dac_int_unit
xunit79 t79 sum nbias dump_bias vdd vss dac_int_unit
xunit80 t80 sum nbias dump_bias vdd vss dac_int_unit
xunit81 t81 sum nbias dump_bias vdd vss dac_int_unit
xunit82 t82 sum nbias dump_bias vdd vss dac_int_unit
xunit83 t83 sum nbias dump_bias vdd vss dac_int_unit
xunit84 t84 sum nbias dump_bias vdd vss dac_int_unit
xunit85 t85 sum nbias dump_bias vdd vss dac_int_unit
xunit86 t86 sum nbias dump_bias vdd vss dac_int_unit
xunit87 t87 sum nbias dump_bias vdd vss dac_int_unit
xunit88 t88 sum nbias dump_bias vdd vss dac_int_unit
xunit89 t89 sum nbias dump_bias vdd vss dac_int_unit
xunit90 t90 sum nbias dump_bias vdd vss dac_int_unit
xunit91 t91 sum nbias dump_bias vdd vss dac_int_unit
xunit92 t92 sum nbias dump_bias vdd vss dac_int_unit
xunit93 t93 sum nbias dump_bias vdd vss dac_int_unit
xunit94 t94 sum nbias dump_bias vdd vss dac_int_unit
xunit95 t95 sum nbias dump_bias vdd vss dac_int_unit
xunit96 t96 sum nbias dump_bias vdd vss dac_int_unit
xunit97 t97 sum nbias dump_bias vdd vss dac_int_unit
xunit98 t98 sum nbias dump_bias vdd vss dac_int_unit
xunit99 t99 sum nbias dump_bias vdd vss dac_int_unit
xunit100 t100 sum nbias dump_bias vdd vss dac_int_unit
xunit101 t101 sum nbias dump_bias vdd vss dac_int_unit
xunit102 t102 sum nbias dump_bias vdd vss dac_int_unit
xunit103 t103 sum nbias dump_bias vdd vss dac_int_unit
xunit104 t104 sum nbias dump_bias vdd vss dac_int_unit
xunit105 t105 sum nbias dump_bias vdd vss dac_int_unit
xunit106 t106 sum nbias dump_bias vdd vss dac_int_unit
xunit107 t107 sum nbias dump_bias vdd vss dac_int_unit
xunit108 t108 sum nbias dump_bias vdd vss dac_int_unit
xunit109 t109 sum nbias dump_bias vdd vss dac_int_unit
xunit110 t110 sum nbias dump_bias vdd vss dac_int_unit
xunit111 t111 sum nbias dump_bias vdd vss dac_int_unit
xunit112 t112 sum nbias dump_bias vdd vss dac_int_unit
xunit113 t113 sum nbias dump_bias vdd vss dac_int_unit
xunit114 t114 sum nbias dump_bias vdd vss dac_int_unit
xunit115 t115 sum nbias dump_bias vdd vss dac_int_unit
xunit116 t116 sum nbias dump_bias vdd vss dac_int_unit
xunit117 t117 sum nbias dump_bias vdd vss dac_int_unit
xunit118 t118 sum nbias dump_bias vdd vss dac_int_unit
xunit119 t119 sum nbias dump_bias vdd vss dac_int_unit
xunit120 t120 sum nbias dump_bias vdd vss dac_int_unit
xunit121 t121 sum nbias dump_bias vdd vss dac_int_unit
xunit122 t122 sum nbias dump_bias vdd vss dac_int_unit
xunit123 t123 sum nbias dump_bias vdd vss dac_int_unit
xunit124 t124 sum nbias dump_bias vdd vss dac_int_unit
xunit125 t125 sum nbias dump_bias vdd vss dac_int_unit
xunit126 t126 sum nbias dump_bias vdd vss dac_int_unit
xunit_sd sd sum nbias dump_bias vdd vss dac_int_unit

* wire load: sum spans the unit array, about 8 rows of 110 um and a spine (floorplan)
csum_wire sum vss 250f

* summing mirror, 1:1 into vring, with low-voltage cascodes on both sides
xsum_mirror sum_drain sum vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=9 mult=9 $ 1.4 uA/um at full code, gm/ID 12 at L 0.5, tables/gmid
xsum_cascode sum pcas sum_drain vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=9 mult=9 $ 2x mirror width: low vsg leaves the mirror 0.2 V
xout_mirror out_drain sum vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=9 mult=9 $ copy of xsum_mirror
xout_cascode vring pcas out_drain vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=9 mult=9 $ copy of xsum_cascode
.ends dac_int
