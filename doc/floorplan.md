# Floorplan of the analog top

This is an estimate of the analog top's layout, made before any block except dco_core is drawn. It sets the size and
place of each block and the length of every net between blocks, and from the length the wire load that the
schematics carry (design review, finding L5). The loads between the blocks' pins are in the analog top's netlist;
wiring inside a block up to its pin stays with the block. When a block is drawn, its extraction replaces its own
loads, and the loads between blocks stay until the top itself is drawn.

![floorplan](floorplan.png)

## Block sizes

Each block's area is its devices' footprint times a routing overhead. A transistor takes (W + 0.27) x (L + 1.1) um
(diffusion, contacts and spacing at its ends), a MIM capacitor its plates plus 0.25 um a side, a poly resistor
(W + 0.8) x (L + 2.5) um, and a kit cell its size in the kit's sky130_fd_sc_hd LEF. The overhead is 2 for the
matched DAC arrays, 2.5 for analog blocks with guard rings and 3 for the small fast blocks, whose wiring dominates.
dco_core's four MIM capacitors sit over its ring and prop_pulse, so its size is the capacitors'.

| block | devices | device area (um2) | overhead | width x height (um) | lower left corner (um) |
|---|---|---|---|---|---|
| dac_int | 451 transistors | 2194 | 2.2 | 110 x 44 | 0, 0 |
| dac_band | 181 transistors (with m) | 2750 | 2.0 | 110 x 50 | 0, 50 |
| dac_band, filtered | 272 transistors (with m), 2 resistors, 3 MIM stacked over them | 5114 under 3836 of MIM | 2.0 | 110 x 93 | not placed |
| bias_gen | 29 transistors, 3 resistors | 908 | 2.5 | 48 x 48 | 116, 72 |
| dco_core | 88 transistors, 4 MIM of 32 x 32 um | 831 under 4225 of MIM | MIM area | 66 x 66 | 116, 0 |
| level_restore | 29 transistors, 2 MIM, 2 resistors | 142 | 3.1 | 21 x 21 | 188, 40 |
| bbpd | 122 transistors | 161 | 3.0 | 22 x 22 | 188, 6 |
| div_prog | 216 transistors, 28 kit cells | 395 + 425 of cells | 1.9 | 40 x 39 | 216, 0 |
| out_buf | 19 transistors, 4 kit cells | 131 + 74 of cells | 2.1 | 22 x 20 | 216, 45 |

The second dac_band row is the block with its gate and cascode filters, start-up timer and steered bits, counted
from its netlist after the loads below were set; its taller outline has not been placed, and the loads were not
recomputed for it.

The top is 256 x 120 um, 30,700 um2 with 6 um channels between blocks. The synthesised logic lies along the south
edge, where the code lines, dec, clk_div, ck_sd and ref cross; its 256 x 60 um is a place-holder until the flow
sizes it. The free north-east corner takes supply decoupling.

The placement follows the signal path. Both DACs face dco_core across one channel, so vring is a short strap. The
restorer sits at dco_core's east edge beside the ring's output buffers, and the divider and out_buf share its
outputs. The detector sits between the divider's fb and prop_pulse's corner of dco_core, over the logic's
synchroniser, so fb, up, dn and dec are all under 25 um. bias_gen sits above dco_core, reaching both DACs and
prop_pulse.

## Metal capacitance

From the kit's Magic technology file (sky130A.tech, extract section, "Parasitic capacitance values", nominal
variant): area capacitance in aF/um2, fringe (perimeter) in aF/um for each edge, and sidewall coupling to a
neighbour at space s as C/(s + offset) in aF/um.

| layer | area (aF/um2) | fringe (aF/um) | sidewall C (aF/um), offset (um) |
|---|---|---|---|
| metal2 | 17.5 | 37.76 | 50, 0.3 |
| metal3 | 12.37 | 40.99 | 74, 0.40 |
| metal4 | 8.42 | 36.68 | 94, 0.57 |

A route's capacitance is area x width + 2 x fringe + 2 x sidewall, with no credit for the fringe that a neighbour
shields, so the estimate errs high:

| route | make-up | fF/um |
|---|---|---|
| signal and bias | half metal2 and half metal3, 0.3 um wide, a neighbour or shield 0.3 um away each side | 0.272 |
| code bus | half metal2 (0.14 um wide, 0.14 um apart) and half metal3 (0.3, 0.3) | 0.301 |
| vring strap | metal4, 5 um wide for the ring's 4 mA, nothing beside it | 0.115 |

## Nets between blocks

A net's length is the half-perimeter of its pins' box (the rectilinear Steiner length for two and three pins; 1.1
times it for four), plus 5 um a pin for the via stack and the escape from the block's edge.

| net | blocks | length (um) | route | load (fF) | where |
|---|---|---|---|---|---|
| vring | dac_int, dac_band, dco_core | 74 | vring strap | 8.5 | top |
| vring inside dco_core | prop_pulse, ring, decap | 66 | vring strap | 7.6 | dco_core |
| ph_p, ph_n | dco_core to level_restore | 23 each | signal | 6.3 each | top |
| ck | level_restore to out_buf and div_prog | 45 | signal | 12.3 | top |
| ckb | level_restore to out_buf, run beside ck to div_prog | 45 | signal | 12.3 | top |
| fb | div_prog to bbpd | 16 | signal | 4.4 | top |
| ref | south edge to bbpd | 22 | signal | 6.0 | top |
| up, dn | bbpd to dco_core (prop_pulse) | 16 each | signal | 4.4 each | top |
| dec | bbpd to the south edge | 22 | signal | 6.0 | top |
| clk_div, ck_sd | div_prog to the south edge | 16 each | signal | 4.4 each | top |
| pb | bias_gen to dac_band, dac_int and dco_core | 128 | signal | 34.8 | top |
| pcas | bias_gen to dac_band and dac_int | 77 | signal | 21.0 | top |
| nb | bias_gen to dco_core | 16 | signal | 4.4 | top |
| t0..t126, sd | south edge to dac_int | 26 each | code bus | 7.8 each | top |
| b0..b5 | south edge to dac_band, up the channel beside dac_int | 69 each | code bus | 20.8 each | top |
| kp0..kp2 | south edge to dco_core | 16 each | code bus | 4.8 each | top |
| n0..n4 | south edge to div_prog | 16 each | code bus | 4.8 each | top |

ckb runs beside ck to the divider although nothing there takes it: the two phases then carry one load, as the
restorer's and out_buf's dummy gates on ckb intend, and out_buf's duty keeps to its two phases.

dac_int's summing node stays inside dac_int, so it has no load here. Its rows of units make it the longest net in
the top, about 8 rows of 110 um and a 44 um spine, near 0.25 pF at 0.272 fF/um; it belongs in dac_int's own wire
load or its layout. rst_n, en, dco_en, win, gate_en, bias_ok, gate_on and cnt0..cnt9 are static or read long after
they settle, and carry no load.
