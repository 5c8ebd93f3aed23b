# Floorplan of the analog top

This is an estimate of the analog top's layout. It sets the size and place of each block and the length of every net
between blocks, and from the length the wire load that the analog top's netlist carries (design review, finding
L5). The loads between the blocks' pins are the `cw_` lines of the analog top; wiring inside a block up to its pin
stays with the block. A drawn block brings its own wiring in its extraction; the loads between blocks stay until the
top itself is drawn. dco_core is drawn; every other block is estimated from its netlist.

The tables, the loads and the plot below are made by scripts/floorplan.py (`python3 scripts/floorplan.py --png
doc/floorplan.png`), which reads the netlists in analog/, dco_core's GDS from `make layout`, the kit's cell LEF and
its Magic technology file. It prints the tables of this page and the analog top's `cw_` lines, and with `--check
analog/pundex_analog.spice` it fails if the netlist's loads differ from the floorplan's.

![floorplan](floorplan.png)

## What changed

The first estimate was made before any block but dco_core was drawn, and placed dco_core as a 66 x 66 um square of
its MIM. dco_core is now drawn at 206.1 x 80.1 um (16506 um2, 3.8 times that square): prop_pulse's cascoded
long-channel units and its two segments set its length, and its decap sits over prop_pulse only. Both DACs were
rebuilt: dac_band has 78 cells at W 30 L 1.5 um, a 32 Mohm xhigh_po gate filter 4336 um long and 10 pF of MIM on
pcas_f, and dac_int 127 + 1 PMOS units on a filtered gate with 10.8 pF of stacked MIM. Both were left at their
predecessors' outlines, and the filtered dac_band was not placed. This estimate places every block as it now stands.
The top grows from 256 x 120 um (30,700 um2) to 250 x 304 um (76,000 um2): dac_band alone is 25,900 um2.

The placement keeps the signal path of the first estimate: both DACs face dco_core across one channel, so vring is
one strap; the detector sits between the divider's fb and prop_pulse's corner; bias_gen reaches both DACs and
prop_pulse. What moved is set by the drawn dco_core's pins:

- vring is a metal1 rail along one long edge of dco_core, the ring's outputs ph_p and ph_n are 18 and 22 um inside
  that same edge, 67 um along it from the end where prop_pulse's inputs are, and up, dn, kp0 to kp2 and en lie at
  that end. dco_core is therefore placed turned a quarter counter-clockwise (R90): its vring edge faces west, across
  a 10 um channel, to a column that holds both DACs, and its input end faces the logic on the south edge.
- The restorer sits in that column at the height of ph_p and ph_n, and out_buf under it; bias_gen is beside them, resting a
  channel above dac_int (its top reaches 2 um over the restorer's).
  dac_int lies at the column's foot on the logic's edge, so its 128 code lines are short, and dac_band above.
- The divider and the detector lie under dco_core on the logic's edge, the detector under prop_pulse's up and dn
  pins and the divider beside it, so up and dn stay short and fb needs no more than ref's length. The price is ck
  and ckb: they run 109 um from the restorer down the vring channel to the divider, where the first estimate had
  45 um.
- The channel west of dco_core is 10 um wide: the 5 um metal4 vring strap and the ck, ckb pair beside it.

## Block sizes

Each estimated block's area is its devices' footprint times a routing overhead, or its MIM if that is larger (the
MIM sits on metal3 to metal5 over the devices, and its two layers stack). A transistor takes (W + 0.27) x (L + 1.1) um
for each of its m (diffusion, contacts and spacing at its ends). A poly resistor up to 108.4 um long takes (W + 0.8) x
(L + 2.5) um; a longer one is snaked as the kit's xhigh_po generator in Magic draws it (snake, no guard ring), in
strips of at most 108.4 um at W + 0.48 um pitch, with 2.68 um of contact heads along an even count of strips and 5.36
um along an odd count, whose two ends lie on opposite sides. The generator drew, at W 0.35 um, 40 strips of 108.4 um
(the 32 Mohm band filter) in 32.72 x 111.08 um, 3635 um2, 10 strips in 7.82 x 111.08, 5 in 3.67 x 113.76, and 3 of
90.33 um in 2.01 x 95.69. A MIM capacitor takes its plates plus 0.25 um a side, and a kit cell its size
in the kit's sky130_fd_sc_hd LEF. The overhead is 2 for the matched DAC arrays, 2.5 for bias_gen with its guard rings
and 3 for the small fast blocks, whose wiring dominates; the height is rounded up at the chosen width, which gives
the realised overhead in brackets. Subcircuits are counted through, with their parameters.

| block | devices | device area (um2) | MIM (um2) | overhead | width x height (um) | lower left (um) |
|---|---|---|---|---|---|---|
| dac_int | 657 transistors, 1 resistor, 6 MIM | 3008 | 2791 | 2 (2.02) | 160 x 38 | 0, 0 |
| dac_band | 254 transistors, 2 resistors, 16 MIM | 12926 | 8018 | 2 (2.01) | 160 x 162 | 0, 142 |
| bias_gen | 33 transistors, 3 resistors | 4719 | 0 | 2.5 (2.51) | 129 x 92 | 0, 44 |
| level_restore | 29 transistors, 2 resistors, 2 MIM | 117 | 24 | 3 (3.07) | 19 x 19 | 141, 115 |
| out_buf | 19 transistors, 4 kit cells | 205 | 0 | 3 (3.05) | 25 x 25 | 135, 84 |
| div_prog | 216 transistors, 28 kit cells | 820 | 0 | 3 (3.05) | 49 x 51 | 170, 0 |
| bbpd | 122 transistors | 206 | 0 | 3 (3.04) | 25 x 25 | 225, 26 |
| dco_core | 112 transistors, 4 MIM | 928 | 4225 | drawn, 17.8 | 80.1 x 206.1 (R90) | 170, 57 |

dac_band's device area is 9099 um2 of transistors (the 78 cells alone 6139) and 3827 of resistors (the snaked 32
Mohm filter 3635), and its 10.8 pF gate MIM and 10 pF pcas_f MIM (8018 um2 on the upper MIM layer) fit over them.
dco_core's outline is its GDS's top cell, turned R90, and its pins are its GDS's labels; its drawn area is 17.8 times
its devices' footprint by this method, and 3.9 times what the method gives it (its MIM, 4225 um2). The estimated
blocks may therefore be larger when drawn: the last section gives the loads with every estimated block at twice its
area.

The top's blocks take 64,216 um2 of the 250 x 304 um. The synthesised logic lies along the south edge, where every
code line, ref, dec, clk_div and ck_sd cross; its outline is a place-holder until the flow sizes it. The free space
above dco_core (80 x 46 um) takes supply decoupling.

## Metal capacitance

From the kit's Magic technology file (sky130A.tech, extract section, "Parasitic capacitance values", nominal
variant): area capacitance in aF/um2, fringe (perimeter) in aF/um for each edge, and sidewall coupling to a
neighbour at space s as C/(s + offset) in aF/um. The generator reads them from the file.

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
times it for four), plus 5 um a pin for the via stack and the escape from the block's edge. An estimated block's pin
lies on the side that faces the block it goes to; a drawn block's pin is its label, and dco_core's vring rail is
reached at its point nearest the other pins. A code line runs straight down to the logic's edge. Pairs that must see
one load run side by side and take the longer length: ph_n beside ph_p, ckb beside ck (to the divider, which does
not take ckb, as the restorer's and out_buf's dummy gates on ckb intend), dn beside up, and fb, which would need 21 um
from the divider beside the detector, takes ref's 42 um in a detour, so the detector's two inputs carry one load.

| net | blocks | length (um) | route | load (fF) |
|---|---|---|---|---|
| vring | dac_int, dac_band, dco_core | 150 | vring strap | 17.3 |
| ph_p | dco_core, level_restore | 43 | signal | 11.7 |
| ph_n | dco_core, level_restore | 43 | signal | 11.7 |
| ck | level_restore, out_buf, div_prog | 109 | signal | 29.8 |
| ckb | level_restore, out_buf, div_prog | 109 | signal | 29.8 |
| fb | div_prog, bbpd | 42 | signal | 11.4 |
| ref | bbpd, logic | 42 | signal | 11.4 |
| up | bbpd, dco_core | 34 | signal | 9.1 |
| dn | bbpd, dco_core | 34 | signal | 9.1 |
| dec | bbpd, logic | 42 | signal | 11.4 |
| clk_div | div_prog, logic | 16 | signal | 4.4 |
| ck_sd | div_prog, logic | 16 | signal | 4.4 |
| pb | bias_gen, dac_band, dac_int, dco_core | 315 | signal | 85.7 |
| pcas | bias_gen, dac_band, dac_int | 168 | signal | 45.7 |
| nb | bias_gen, dco_core | 195 | signal | 53.1 |
| t0..t126, sd | dac_int, logic | 16 each | code bus | 4.8 each |
| b0..b5 | dac_band, logic | 174 each | code bus | 52.5 each |
| kp0..kp2 | dco_core, logic | 77 each | code bus | 23.1 each |
| n0..n4 | div_prog, logic | 16 each | code bus | 4.8 each |

The loads are the top's wiring only. Inside the drawn dco_core, prop_pulse's own up and dn nets carry 14.5 and 13.7
fF and ph_p and ph_n 6.7 and 6.6 fF (its extraction), which stay with the block: the whole up net is 23.6 fF of
wiring and dn 22.8. up's label lies 8.4 um deeper in dco_core than dn's, so dn alone would have been 25 um (6.9 fF);
it runs beside up instead. The detector decides on its inputs' edges, not on their midpoints: in bbpd_tb's deck
(scratch copies at tt, schematic, kit inverters driving both inputs) its offset is +0.03 ps with no wire or 11.4 fF
on both inputs, +2.41 ps with the first estimate's 6.0 fF on ref and 4.4 on fb, +3.97 ps with 11.4 on ref and 5.8
on fb (this floorplan's loads before fb took ref's length) and -3.97 ps with the two swapped. Hence fb's detour.

pb, pcas and nb are bias lines: their loads only add to the filtering of nodes set by diodes. pb and nb reach
prop_pulse at their labels, 100 and 160 um along dco_core; the lines run on inside the block. The code lines b0..b5
and kp0..kp2 are long but switch only during the band search and when kp is set; kp0..kp2 pass the detector through
the channel beside it, which the estimate leaves out. dac_int has no summing node any more (its units feed vring
directly), so no net inside it is left to this table. rst_n, en, dco_en, cal, win, gate_en, bias_ok, gate_on and
cnt0..cnt9 are static or read long after they settle, and carry no load.

## Old and new loads

The analog top's `cw_` lines before and after this estimate (fF):

| net | first estimate | this estimate | change |
|---|---|---|---|
| vring | 8.5 | 17.3 | +8.8 (+104 %) |
| ph_p, ph_n | 6.3 each | 11.7 each | +5.4 (+86 %) |
| ck, ckb | 12.3 each | 29.8 each | +17.5 (+142 %) |
| fb | 4.4 | 11.4 | +7.0 (+159 %) |
| ref | 6.0 | 11.4 | +5.4 (+90 %) |
| up, dn | 4.4 each | 9.1 each | +4.7 (+107 %) |
| dec | 6.0 | 11.4 | +5.4 (+90 %) |
| clk_div, ck_sd | 4.4 each | 4.4 each | 0 |
| pb | 34.8 | 85.7 | +50.9 (+146 %) |
| pcas | 21.0 | 45.7 | +24.7 (+118 %) |
| nb | 4.4 | 53.1 | +48.7 (+1107 %) |
| t0..t126, sd | 7.8 each | 4.8 each | -3.0 (-38 %) |
| b0..b5 | 20.8 each | 52.5 each | +31.7 (+152 %) |
| kp0..kp2 | 4.8 each | 23.1 each | +18.3 (+381 %) |
| n0..n4 | 4.8 each | 4.8 each | 0 |

With every estimated block at twice its area (`python3 scripts/floorplan.py --scale 2`, the same placement rules;
run on the bias_gen before its temperature coefficient, 1468 um2 of devices at 61 um wide),
the loads become: vring 19.1, ph_p and ph_n 11.9, ck and ckb 30.9, fb, ref and dec 14.4, up and dn 15.5 (the
detector no longer fits under prop_pulse's pins beside the larger divider), pb 96.2, pcas 53.9, nb 54.1, b0..b5
61.7 and kp0..kp2 29.4 fF; the others are unchanged. bias_gen with its temperature coefficient on high_po and a low-vt mirror has 4719 um2
of devices and is placed 129 um wide, resting a channel above dac_int; at twice every estimated area dac_int then no longer fits under the clock group
(the script stops), so the placement rules would have to change for a block that grows that much.

## What the new loads moved

Runs at tt_027C_1v80 with `signoff sim`, on the first estimate's loads and then on these (extracted dco_core, the
other blocks schematic):

- dco_tb and bbpd_tb: no figure moved. Their decks hold dco_core and bbpd with the benches' own loads and do not
  read the analog top.
- ring_buffer and gate (nominal sample), which take vring, ph_p, ph_n, ck and ckb from the top: duty 49.71 to 49.49
  %, the ring at 800.39 to 795.01 MHz on the same 925 uA (-0.67 %, the heavier ph and ck loads); gate's shortest
  phase 49.375 to 49.373 %, at en's fall 49.64 to 49.70 %. gate's en-fall run at its 405 uA start came out at 393.98
  MHz, outside its 1 % window, and took a second run at 411 uA.
- loop, whose runs hold the whole top (settling run with fitted stand-ins, ten-cycle transistor run):

| figure | first estimate | these loads, fb at 21 um (5.8 fF) | these loads |
|---|---|---|---|
| lock_start (ps) | 396.1 | 365.9 | 324.2 |
| lock_hold (ps) | 3.81 | 6.73 | 5.28 |
| held skew's mean (ps) | -0.95 | +4.54 | +3.09 |
| lock_skew (ps) | 24.1 | 17.7 | 14.2 |
| decisions up / down | 8 / 1 | 5 / 4 | 4 / 5 |
| decision offset in the transistor run (ps) | 4.8 | 12.0 | 9.0 |
| transistor run's first skew (ps) | 14.0 | 1.4 | -3.2 |
| model_match (%, at most 20) | 15.1 | 24.4 | 49.5 |
| spur (dBc) | -45.8 | -50.2 | -54.3 |
| power (mW) | 5.09 | 5.16 | 5.16 |
| integral code for 800 MHz | 56.75 | 63.48 | 63.51 |
| CPU (minutes) | 30.3 | 34.9 | 30.0 |

The ring needs 6.7 integral units more for 800 MHz on the new loads. The held skew's mean is the detector's decision
point in the top: it moved by +5.5 ps with these loads and came back by 1.45 ps when fb took ref's length, the
direction that the detector's own deck shows (there both inputs have one driver; here ref's bench buffer is half as
strong as the divider's output stage). model_match missed at tt on the new loads. Its suspected cause is the transistor run's
start rather than the loop: the deck places the reference's first edge from a copy of its driver loaded with 8 fF,
which matched the first estimate's 6.0 fF of wire and the detector's input but not 11.4 fF, so the phase step that
the run asks (about 22 ps) came out 14.0, 1.4 and -3.2 ps, near the decision point, and the error is taken against a
smaller step. This is not traced further here.
