* dac_band, behavioural: base current plus a binary band step
.subckt dac_band b0 b1 b2 b3 b4 b5 pb pcas vring vpwr vgnd
.param ibase=252.2u iband=14.83u
bband vpwr vring i=({ibase} + {iband}*(v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3) + 16*v(b4) + 32*v(b5))/{vdd})*min(max((v(vpwr)-v(vring))/0.2,0),1)
.ends dac_band
