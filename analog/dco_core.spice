* dco_core
.subckt dco_core vring en up dn kp0 kp1 kp2 pb nb ph_p ph_n vdd vss
xring vring en ph_p ph_n p0 p1 p2 p3 n0 n1 n2 n3 vss dco_ring
xprop up dn kp0 kp1 kp2 pb nb vring vdd vss prop_pulse

* vring decap, 8.3 pF: with the ring's 4.1 mA/V at 800 MHz the pole is 2.1 ns
xc0 vring vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2.07 pF, drawn over prop_pulse
xc1 vring vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ as xc0
xc2 vring vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ as xc0
xc3 vring vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ as xc0
.ends dco_core
