* dac_int
* unit: a PMOS source on the filtered gate gate_f, steered by its thermometer line
* between a switch into vring and a dump to vss.  The source never turns off, its
* drain moves little between the two paths, and nothing between it and vring is
* shared with another unit, so the units' own noise and the filter's are all that
* reach the ring.
.subckt dac_int_unit t gate_f vring vdd vss
xsource s gate_f vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=3 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 1.25 uA at 1.5 uA a square, gm/ID about 9 (tables/gmid): vdsat near 0.2 V, saturated with vring 0.4 V under vdd; 7.5 um2 of gate for its flicker
xswitch vring t_b s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min size, gate at 0 when on: a few mV at 1.25 uA, and off at vdd whatever vring is
xdump vss t s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min size, gate on t: on at 0, where the drain rests one vsg up (0.89 V at tt), near vring, so a step moves little charge
xinv_p t_b t vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, min size
xinv_n t_b t vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, min size
.ends dac_int_unit

.subckt dac_int t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ t64 t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79
+ t80 t81 t82 t83 t84 t85 t86 t87 t88 t89 t90 t91 t92 t93 t94 t95
+ t96 t97 t98 t99 t100 t101 t102 t103 t104 t105 t106 t107 t108 t109 t110 t111
+ t112 t113 t114 t115 t116 t117 t118 t119 t120 t121 t122 t123 t124 t125 t126 sd
+ cal pb pcas vring vdd vss

* 127 thermometer units
xunit0 t0 gate_f vring vdd vss dac_int_unit
xunit1 t1 gate_f vring vdd vss dac_int_unit
xunit2 t2 gate_f vring vdd vss dac_int_unit
xunit3 t3 gate_f vring vdd vss dac_int_unit
xunit4 t4 gate_f vring vdd vss dac_int_unit
xunit5 t5 gate_f vring vdd vss dac_int_unit
xunit6 t6 gate_f vring vdd vss dac_int_unit
xunit7 t7 gate_f vring vdd vss dac_int_unit
xunit8 t8 gate_f vring vdd vss dac_int_unit
xunit9 t9 gate_f vring vdd vss dac_int_unit
xunit10 t10 gate_f vring vdd vss dac_int_unit
xunit11 t11 gate_f vring vdd vss dac_int_unit
xunit12 t12 gate_f vring vdd vss dac_int_unit
xunit13 t13 gate_f vring vdd vss dac_int_unit
xunit14 t14 gate_f vring vdd vss dac_int_unit
xunit15 t15 gate_f vring vdd vss dac_int_unit
xunit16 t16 gate_f vring vdd vss dac_int_unit
xunit17 t17 gate_f vring vdd vss dac_int_unit
xunit18 t18 gate_f vring vdd vss dac_int_unit
xunit19 t19 gate_f vring vdd vss dac_int_unit
xunit20 t20 gate_f vring vdd vss dac_int_unit
xunit21 t21 gate_f vring vdd vss dac_int_unit
xunit22 t22 gate_f vring vdd vss dac_int_unit
xunit23 t23 gate_f vring vdd vss dac_int_unit
xunit24 t24 gate_f vring vdd vss dac_int_unit
xunit25 t25 gate_f vring vdd vss dac_int_unit
xunit26 t26 gate_f vring vdd vss dac_int_unit
xunit27 t27 gate_f vring vdd vss dac_int_unit
xunit28 t28 gate_f vring vdd vss dac_int_unit
xunit29 t29 gate_f vring vdd vss dac_int_unit
xunit30 t30 gate_f vring vdd vss dac_int_unit
xunit31 t31 gate_f vring vdd vss dac_int_unit
xunit32 t32 gate_f vring vdd vss dac_int_unit
xunit33 t33 gate_f vring vdd vss dac_int_unit
xunit34 t34 gate_f vring vdd vss dac_int_unit
xunit35 t35 gate_f vring vdd vss dac_int_unit
xunit36 t36 gate_f vring vdd vss dac_int_unit
xunit37 t37 gate_f vring vdd vss dac_int_unit
xunit38 t38 gate_f vring vdd vss dac_int_unit
xunit39 t39 gate_f vring vdd vss dac_int_unit
xunit40 t40 gate_f vring vdd vss dac_int_unit
xunit41 t41 gate_f vring vdd vss dac_int_unit
xunit42 t42 gate_f vring vdd vss dac_int_unit
xunit43 t43 gate_f vring vdd vss dac_int_unit
xunit44 t44 gate_f vring vdd vss dac_int_unit
xunit45 t45 gate_f vring vdd vss dac_int_unit
xunit46 t46 gate_f vring vdd vss dac_int_unit
xunit47 t47 gate_f vring vdd vss dac_int_unit
xunit48 t48 gate_f vring vdd vss dac_int_unit
xunit49 t49 gate_f vring vdd vss dac_int_unit
xunit50 t50 gate_f vring vdd vss dac_int_unit
xunit51 t51 gate_f vring vdd vss dac_int_unit
xunit52 t52 gate_f vring vdd vss dac_int_unit
xunit53 t53 gate_f vring vdd vss dac_int_unit
xunit54 t54 gate_f vring vdd vss dac_int_unit
xunit55 t55 gate_f vring vdd vss dac_int_unit
xunit56 t56 gate_f vring vdd vss dac_int_unit
xunit57 t57 gate_f vring vdd vss dac_int_unit
xunit58 t58 gate_f vring vdd vss dac_int_unit
xunit59 t59 gate_f vring vdd vss dac_int_unit
xunit60 t60 gate_f vring vdd vss dac_int_unit
xunit61 t61 gate_f vring vdd vss dac_int_unit
xunit62 t62 gate_f vring vdd vss dac_int_unit
xunit63 t63 gate_f vring vdd vss dac_int_unit
xunit64 t64 gate_f vring vdd vss dac_int_unit
xunit65 t65 gate_f vring vdd vss dac_int_unit
xunit66 t66 gate_f vring vdd vss dac_int_unit
xunit67 t67 gate_f vring vdd vss dac_int_unit
xunit68 t68 gate_f vring vdd vss dac_int_unit
xunit69 t69 gate_f vring vdd vss dac_int_unit
xunit70 t70 gate_f vring vdd vss dac_int_unit
xunit71 t71 gate_f vring vdd vss dac_int_unit
xunit72 t72 gate_f vring vdd vss dac_int_unit
xunit73 t73 gate_f vring vdd vss dac_int_unit
xunit74 t74 gate_f vring vdd vss dac_int_unit
xunit75 t75 gate_f vring vdd vss dac_int_unit
xunit76 t76 gate_f vring vdd vss dac_int_unit
xunit77 t77 gate_f vring vdd vss dac_int_unit
xunit78 t78 gate_f vring vdd vss dac_int_unit
xunit79 t79 gate_f vring vdd vss dac_int_unit
xunit80 t80 gate_f vring vdd vss dac_int_unit
xunit81 t81 gate_f vring vdd vss dac_int_unit
xunit82 t82 gate_f vring vdd vss dac_int_unit
xunit83 t83 gate_f vring vdd vss dac_int_unit
xunit84 t84 gate_f vring vdd vss dac_int_unit
xunit85 t85 gate_f vring vdd vss dac_int_unit
xunit86 t86 gate_f vring vdd vss dac_int_unit
xunit87 t87 gate_f vring vdd vss dac_int_unit
xunit88 t88 gate_f vring vdd vss dac_int_unit
xunit89 t89 gate_f vring vdd vss dac_int_unit
xunit90 t90 gate_f vring vdd vss dac_int_unit
xunit91 t91 gate_f vring vdd vss dac_int_unit
xunit92 t92 gate_f vring vdd vss dac_int_unit
xunit93 t93 gate_f vring vdd vss dac_int_unit
xunit94 t94 gate_f vring vdd vss dac_int_unit
xunit95 t95 gate_f vring vdd vss dac_int_unit
xunit96 t96 gate_f vring vdd vss dac_int_unit
xunit97 t97 gate_f vring vdd vss dac_int_unit
xunit98 t98 gate_f vring vdd vss dac_int_unit
xunit99 t99 gate_f vring vdd vss dac_int_unit
xunit100 t100 gate_f vring vdd vss dac_int_unit
xunit101 t101 gate_f vring vdd vss dac_int_unit
xunit102 t102 gate_f vring vdd vss dac_int_unit
xunit103 t103 gate_f vring vdd vss dac_int_unit
xunit104 t104 gate_f vring vdd vss dac_int_unit
xunit105 t105 gate_f vring vdd vss dac_int_unit
xunit106 t106 gate_f vring vdd vss dac_int_unit
xunit107 t107 gate_f vring vdd vss dac_int_unit
xunit108 t108 gate_f vring vdd vss dac_int_unit
xunit109 t109 gate_f vring vdd vss dac_int_unit
xunit110 t110 gate_f vring vdd vss dac_int_unit
xunit111 t111 gate_f vring vdd vss dac_int_unit
xunit112 t112 gate_f vring vdd vss dac_int_unit
xunit113 t113 gate_f vring vdd vss dac_int_unit
xunit114 t114 gate_f vring vdd vss dac_int_unit
xunit115 t115 gate_f vring vdd vss dac_int_unit
xunit116 t116 gate_f vring vdd vss dac_int_unit
xunit117 t117 gate_f vring vdd vss dac_int_unit
xunit118 t118 gate_f vring vdd vss dac_int_unit
xunit119 t119 gate_f vring vdd vss dac_int_unit
xunit120 t120 gate_f vring vdd vss dac_int_unit
xunit121 t121 gate_f vring vdd vss dac_int_unit
xunit122 t122 gate_f vring vdd vss dac_int_unit
xunit123 t123 gate_f vring vdd vss dac_int_unit
xunit124 t124 gate_f vring vdd vss dac_int_unit
xunit125 t125 gate_f vring vdd vss dac_int_unit
xunit126 t126 gate_f vring vdd vss dac_int_unit

* the modulator unit toggles at fdco/4: both of its paths are cascodes whose gates
* swing between pcas and vdd in turn, so its source's drain stays put and a cycle
* costs no charge from vring; its drivers sit on the unfiltered pcas, which their
* 200 MHz edges would drag on a filtered line
xsd_source sd_s gate_f vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=3 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as a unit's source
xsd_cascode vring sd_on sd_s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ a band cascode's W/L over 12: sd_s sits at 1.51 V at tt, 1.40 V at ss (op), the source saturated
xsd_dump vss sd_off sd_s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xsd_cascode, so the drain sits at one voltage either way
xsd_on_p sd_on sd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min size: a 2 fF load
xsd_on_n sd_on sd pcas vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min size, source at pcas
xsd_off_p sd_off sd_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min size
xsd_off_n sd_off sd_on pcas vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min size, source at pcas

* local feed: 10 uA from pb, mirrored down and back up into a diode of eight unit
* sources, so a unit is 10 / 8 uA against a band cell's 30 / 2 uA (a twelfth)
xfeed feed pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one pb copy, as one of dac_band's three
xfeed_diode feed feed vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as dac_band's xfeed_diode
xfeed_sink gate feed vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ copy of xfeed_diode
xdiode gate gate vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=3 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=8 mult=8 $ eight unit sources

* gate filter: cal at vdd shorts it through a transmission gate (the band search
* counts on settled currents), cal low lets it act; no code step reaches gate_f
xcal_p cal_n cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, min size
xcal_n cal_n cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, min size
xgate_r gate gate_f vss sky130_fd_pr__res_xhigh_po w=0.35 l=542 $ 4 Mohm; ngspice gives the kit's poly body no noise: its 4kT/R reaches vring as about 0.4 pA/rtHz at 1 MHz
xgate_c1 gate_f vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3 mult=3 $ 5.4 pF of MIM: a linear capacitor, which device bypass in transient leaves exact
xgate_c2 gate_f vdd sky130_fd_pr__cap_mim_m3_2 w=30 l=30 m=3 mult=3 $ 5.4 pF stacked over xgate_c1; about 16 pF with the sources' 5.7 pF, 2.4 kHz behind xgate_r
xgate_byp_p gate_f cal_n gate vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ transmission gate
xgate_byp_n gate_f cal gate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xgate_byp_p
.ends dac_int
