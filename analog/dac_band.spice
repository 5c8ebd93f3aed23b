* dac_band
.subckt dac_band b0 b1 b2 b3 b4 b5 cal pb pcas vring vdd vss

* local gate for the cells: pb sits at gm/ID 7, too deep for the 0.4 V headroom,
* so 30 uA from pb is mirrored down and back up into two cells at gm/ID 11
xfeed feed pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3 $ 3 pb copies, 30 uA
xfeed_diode feed feed vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ W/L 4: 7.5 uA a square, gm/ID 7.8 (op at tt); 256 um2, since .noise put its flicker on top below the filter's corner
xfeed_sink gate feed vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ copy of xfeed_diode
xdiode diode_drain gate vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 m=2 mult=2 $ two cells: W/L 20, 0.5 uA/um at L 1.5, gm/ID 11.3 and vdsat 0.14 V (op at tt); L 1.5 gives the cells nine times the gate area of L 0.5 against their flicker (.noise)
xdiode_cascode gate pcas_f diode_drain vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2 $ low-voltage cascode on the filtered line as the cells': diode and cells at one vds

* gate filter: the cells' gate (9 mS of gm at band 35) would carry the noise of the
* whole chain from the reference at a gain of 26 to 78; behind 32 Mohm and 30 pF
* (0.17 kHz) only the cells' own noise and the filter's reach vring.  The bypass
* holds the filter shorted while cal is high, through the band search, and the
* bits steer rather than switch, so nothing kicks gate_f once the bypass is open
xgate_r gate gate_f vss sky130_fd_pr__res_xhigh_po w=0.35 l=4336 $ 32 Mohm: its 4kT/R, which ngspice leaves out of the kit's poly body, falls above the pole as 1/(R C^2); with the pcas filter's, the fit read these bodies as 199 kHz of the feed's 1/f corner at 8 Mohm and 71 kHz at 32 (.noise, tt)
xgate_c1 gate_f vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3 mult=3 $ 5.4 pF of MIM: a linear capacitor, which device bypass in transient leaves exact (a MOS capacitor let gate_f wander 0.8 mV)
xgate_c2 gate_f vdd sky130_fd_pr__cap_mim_m3_2 w=30 l=30 m=3 mult=3 $ 5.4 pF stacked over xgate_c1; 30 pF with the cells' 18.8 pF (op at tt), 36 % of it linear: gate_f moves at most 1.9 uV in dac_tb's transient under device bypass (32 Mohm)
xgate_byp_p gate_f cal_n gate vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ transmission gate: gate falls from vdd to 0.68 V; 0.1 fC of injection is 10 uV on gate_f
xgate_byp_n gate_f cal gate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xgate_byp_p

* cascode filter: every cascode sits on pcas_f, the bits' through their inverters,
* which switch only while cal holds the bypass on
xpcas_r pcas pcas_f vss sky130_fd_pr__res_xhigh_po w=0.35 l=271 $ 2 Mohm; ngspice gives the kit's poly body no noise, 4kT/R is 0.1 pA at vring
xpcas_c pcas_f vdd sky130_fd_pr__cap_mim_m3_2 w=25 l=20 m=10 mult=10 $ 10 pF of MIM (8 kHz) over the cells beside xgate_c2, linear for the same reason as xgate_c1: with 2 pF, pcas_f wandered 1.3 mV (about 1 MHz) in the settling run under device bypass, 0.2 mV with 10 pF (design notes)
xpcas_byp_n pcas_f cal pcas vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ transmission gate: pcas falls from vdd to 0.42 V
xpcas_byp_p pcas_f cal_n pcas vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xpcas_byp_n

* cal at vdd shorts both filters (the band search counts on settled currents),
* cal low lets them act
xcal_p cal_n cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, min size
xcal_n cal_n cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, min size

* base current, 13 cells: band 0 at mid-code runs below 400 MHz at ff 105 C 1.89 V, its fastest
* crossing (376.5 MHz, band 1 391.0: model bench there), so an N = 8 search ends between bands 1
* and 2, not on band 0 with its lock point beyond the pull-in's reach; band 0 at integral 0
* runs 198 to 201 MHz, band 63 at integral full 881.9 MHz at ss (dco_range)
xbase_mirror base_drain gate_f vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 m=13 mult=13 $ 13 cells: band 0 at mid-code 376.5 MHz at ff 105 C, under 400 MHz; cell: 15 uA at the diode's density, saturated at 0.21 V vds (op at tt)
xbase_cascode vring pcas_f base_drain vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=13 mult=13 $ one cascode a base cell: saturated to vdd - 0.35 V

* bits: each cell steers between vring and a dump to vss, so its mirror stays on and
* its drain stays put; each cascode gate swings between pcas_f (on) and vdd (off),
* driven by an inverter on the pcas_f rail, the dump's from the vring cascode's
xb0_mirror b0_drain gate_f vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 m=1 mult=1 $ 1 cell
xb0_cascode vring b0_gate b0_drain vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1 mult=1 $ 1 cell
xb0_dump vss b0_dgate b0_drain vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1 mult=1 $ as the cascode, so the drain sits at one voltage either way
xb0_off b0_gate b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min size, switches only in calibration
xb0_on b0_gate b0 pcas_f vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min size, source at pcas_f
xb0_doff b0_dgate b0_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min size
xb0_don b0_dgate b0_gate pcas_f vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min size, source at pcas_f
xb1_mirror b1_drain gate_f vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 m=2 mult=2 $ 2 cells
xb1_cascode vring b1_gate b1_drain vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2 $ 2 cells
xb1_dump vss b1_dgate b1_drain vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2 $ as the cascode, so the drain sits at one voltage either way
xb1_off b1_gate b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min size, switches only in calibration
xb1_on b1_gate b1 pcas_f vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min size, source at pcas_f
xb1_doff b1_dgate b1_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min size
xb1_don b1_dgate b1_gate pcas_f vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min size, source at pcas_f
xb2_mirror b2_drain gate_f vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 m=4 mult=4 $ 4 cells
xb2_cascode vring b2_gate b2_drain vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 mult=4 $ 4 cells
xb2_dump vss b2_dgate b2_drain vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 mult=4 $ as the cascode, so the drain sits at one voltage either way
xb2_off b2_gate b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min size, switches only in calibration
xb2_on b2_gate b2 pcas_f vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min size, source at pcas_f
xb2_doff b2_dgate b2_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min size
xb2_don b2_dgate b2_gate pcas_f vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min size, source at pcas_f
xb3_mirror b3_drain gate_f vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 m=8 mult=8 $ 8 cells
xb3_cascode vring b3_gate b3_drain vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8 mult=8 $ 8 cells
xb3_dump vss b3_dgate b3_drain vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8 mult=8 $ as the cascode, so the drain sits at one voltage either way
xb3_off b3_gate b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min size, switches only in calibration
xb3_on b3_gate b3 pcas_f vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min size, source at pcas_f
xb3_doff b3_dgate b3_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min size
xb3_don b3_dgate b3_gate pcas_f vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min size, source at pcas_f
xb4_mirror b4_drain gate_f vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 m=16 mult=16 $ 16 cells
xb4_cascode vring b4_gate b4_drain vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16 mult=16 $ 16 cells
xb4_dump vss b4_dgate b4_drain vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16 mult=16 $ as the cascode, so the drain sits at one voltage either way
xb4_off b4_gate b4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min size, switches only in calibration
xb4_on b4_gate b4 pcas_f vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min size, source at pcas_f
xb4_doff b4_dgate b4_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min size
xb4_don b4_dgate b4_gate pcas_f vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min size, source at pcas_f
xb5_mirror b5_drain gate_f vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 m=32 mult=32 $ 32 cells
xb5_cascode vring b5_gate b5_drain vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=32 mult=32 $ 32 cells
xb5_dump vss b5_dgate b5_drain vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=32 mult=32 $ as the cascode, so the drain sits at one voltage either way
xb5_off b5_gate b5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min size, switches only in calibration
xb5_on b5_gate b5 pcas_f vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min size, source at pcas_f
xb5_doff b5_dgate b5_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min size
xb5_don b5_dgate b5_gate pcas_f vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min size, source at pcas_f
.ends dac_band
