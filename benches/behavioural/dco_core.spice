* dco_core, behavioural: ring load and frequency against vring, phase integrated on a 1 F node
.subckt dco_core vring en up dn kp0 kp1 kp2 pb nb ph_p ph_n vpwr vgnd
.param gring=1.54m vth_ring=0.35 kf=1.143e9 fv0=0.3 cring=2p iprop=0.36u
bload vring vgnd i={gring}*max(v(vring)-{vth_ring},0)*(v(en)/{vdd})
cdec vring vgnd {cring}
rleak vring vgnd 100k
bprop vpwr vring i={iprop}*(1 + v(kp0)/{vdd} + 2*v(kp1)/{vdd} + 4*v(kp2)/{vdd})*(v(up)-v(dn))/{vdd}
bphase 0 phase i={kf}*max(v(vring)-{fv0},0)*(v(en)/{vdd})
cphase phase 0 1
rphase phase 0 1e12
bp php vgnd v=v(vring)*(0.5 + 0.5*tanh(8*sin(6.283185307*v(phase))))
bn phn vgnd v=v(vring)*(0.5 - 0.5*tanh(8*sin(6.283185307*v(phase))))
rp php ph_p 1k
rn phn ph_n 1k
cp ph_p vgnd 4f
cn ph_n vgnd 4f
.ends dco_core
