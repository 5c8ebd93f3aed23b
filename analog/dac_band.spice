* dac_band
.subckt dac_band b0 b1 b2 b3 b4 b5 pb pcas vring vdd vss

* local gate for the cells: pb sits at gm/ID 7, too deep for the 0.4 V headroom,
* so 30 uA from pb is mirrored down and back up into two cells at gm/ID 12
xfeed feed pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3 $ 3 pb copies, 30 uA
xfeed_diode feed feed vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 8 at L 1, tables/gmid
xfeed_sink gate feed vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xfeed_diode
xdiode diode_drain gate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2 $ two cells, 1.5 uA/um, gm/ID 12 at L 0.5, tables/gmid
xdiode_cascode gate pcas diode_drain vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2 $ low-voltage cascode: diode and cells at one vds

* base current, 17 cells: band 0 near 310 MHz at ff, band 63 near 955 MHz at ss
xbase_mirror base_drain gate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=17 mult=17 $ cell: 15 uA, 0.12 to 0.2 V vds
xbase_cascode vring pcas base_drain vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=17 mult=17 $ cell cascode: saturated to vdd - 0.3 V

* bits: the cascode gate swings between pcas (on) and vdd (off), so no switch
* eats headroom; an inverter on the pcas rail drives it
xb0_mirror b0_drain gate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1 mult=1 $ 1 cell
xb0_cascode vring b0_gate b0_drain vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1 mult=1 $ 1 cell
xb0_off b0_gate b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min size, switches only in calibration
xb0_on b0_gate b0 pcas vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min size, source at pcas
xb1_mirror b1_drain gate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2 $ 2 cells
xb1_cascode vring b1_gate b1_drain vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2 $ 2 cells
xb1_off b1_gate b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min size, switches only in calibration
xb1_on b1_gate b1 pcas vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min size, source at pcas
xb2_mirror b2_drain gate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 mult=4 $ 4 cells
xb2_cascode vring b2_gate b2_drain vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 mult=4 $ 4 cells
xb2_off b2_gate b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min size, switches only in calibration
xb2_on b2_gate b2 pcas vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min size, source at pcas
xb3_mirror b3_drain gate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8 mult=8 $ 8 cells
xb3_cascode vring b3_gate b3_drain vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8 mult=8 $ 8 cells
xb3_off b3_gate b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min size, switches only in calibration
xb3_on b3_gate b3 pcas vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min size, source at pcas
xb4_mirror b4_drain gate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16 mult=16 $ 16 cells
xb4_cascode vring b4_gate b4_drain vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16 mult=16 $ 16 cells
xb4_off b4_gate b4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min size, switches only in calibration
xb4_on b4_gate b4 pcas vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min size, source at pcas
xb5_mirror b5_drain gate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=32 mult=32 $ 32 cells
xb5_cascode vring b5_gate b5_drain vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=32 mult=32 $ 32 cells
xb5_off b5_gate b5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min size, switches only in calibration
xb5_on b5_gate b5 pcas vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min size, source at pcas
.ends dac_band
