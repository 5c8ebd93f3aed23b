* dco_ring, behavioural: the ring's current and frequency against vring, fitted to dco_core at the corner
* with the real restorer, divider and output buffer as its load
* the phase, in DCO cycles, sits on a 1 F global node so the behavioural dividers can read it
* the phases are held at mid-swing: nothing in the settling run needs the ring's own edges
.global dco_phase
* without a start the operating point can leave the phase at 1e9 cycles, past its resolution
.ic v(dco_phase)=0
.subckt dco_ring vring en ph_p ph_n p0 p1 p2 p3 n0 n1 n2 n3 vgnd
bload vring vgnd i=pwl(v(vring), @LOAD_TABLE@)*v(en)/{vdd} - v(vring)*1e-6
rleak vring vgnd 1meg
bphase 0 dco_phase i=pwl(v(vring), @FREQ_TABLE@)*v(en)/{vdd}
cphase dco_phase 0 1
rphase dco_phase 0 1meg
bp php vgnd v=0.5*v(vring)
bn phn vgnd v=0.5*v(vring)
rp php ph_p 2k
rn phn ph_n 2k
cp ph_p vgnd 5f
cn ph_n vgnd 5f
.ends dco_ring
