# Design notes

Each entry is a failure met during design, with its cause and the fix. Figures are at tt_027C_1v80 unless a corner
is named, and come from the bench named beside them.

## Tables

- The kit's combined library stopped with "Undefined parameter [sw_nsd_pw_cj]". It needs `ngbehavior=hsa`, which
  only `.spiceinit` can set, so the table runner writes a `.spiceinit` into each run folder.
- One transient length could not serve every delay, which spans 51 ps to 263 ns over supplies and corners. Each
  supply now gets a run 60 times the slowest delay of the previous supply, every edge must settle within 2 % of the
  rail, and a supply that misses is rerun at four times the length, at most twice, before the script fails.
- The gm/ID lookup for pfet_01v8 at L 0.15 returned gm/ID 20 at 0.07 V of gate drive, which is leakage. The lookup
  now starts at full drive and stops where gm/ID stops rising.
- The gm probe is the core transistor's gm. It reads 3 to 8 % above the terminal slope in strong inversion because
  of the source and drain series resistance; the script checks it against the terminal current within 15 %.

## Bias generator and DACs

- The first reference hung with its start-up kick on. The follower drained into the pb diode, 0.54 V, below the
  0.77 V core node, so it had no headroom. The follower now drains into its own weak-inversion PMOS diode, and pb is
  made by a mirror chain.
- A start-up kick from pb to ground held pb at the core's voltage and set up a false operating point. The kick now
  lifts the follower gate from vdd and a mirror of the reference releases it.
- A start-up hold device of W 0.42 L 20 has no valid model at ss (negative Pclm) and stopped the run. Three
  W 0.42 L 8 devices in series replace it, and their stack also stopped the kick drawing 5 uA in normal running.
- bias_ok rose while the pb current was still near zero, because it sensed the reference diode and pb lags through
  the nb-to-pb chain. It now senses a copy of the pb current.
- dac_int gave 0 A in every deck. ngspice replaces a node named like a parameter (vdd, which every corner header
  defines) by the parameter's text on an instance line of more than about 98 nodes, so the DAC's supply floated.
  The benches give dac_int its own supply net, and the analog top calls its supply nets vpwr and vgnd.
- Mirrors gated from pb run at gm/ID 7 with about 0.25 V of saturation voltage, too much for the 0.4 V of
  headroom at the top code at ss. Each DAC mirrors 30 uA down and back up to a local gate at gm/ID 12.
- With the modulator unit toggling at 200 MHz the integral DAC gave 0.35 units more than its duty (0.22 at a
  0.68 duty; dac_tb, vring forced to 1.07 V). When the unit's drain-side switch opened, its L 8 source pulled its
  own drain from 0.75 V to near 0 V and into triode, and each reclosing recharged that node and the channel from
  the summing node, about 3 fC a cycle; nbias did not move. Each unit now has a minimum NMOS follower from vdd,
  its gate on a dump bias made inside dac_int, that takes the current while the switch is open, so the drain rests
  at 0.37 to 0.48 V and the source stays saturated. The error is 0.02 units at tt and at most 0.074 at ss, for
  131 more devices and up to 119 uA from vdd at low codes.
- The first integral unit came out 6 % low (band LSB over unit 16.9), because the units run at a lower drain
  voltage than their diode and feed. The feed width went from 6 to 6.45 um; the ratio is 16.0 at every corner
  (dac_tb).

- The DCO's current feed carried 553 pA/rtHz into vring at 1 MHz at tt (.noise of bias_gen and both DACs at the lock
  codes into vring held at its 800 MHz value), -76 dBc/Hz at 800 MHz, and the model's loop could not hold lock.
  Every node from the reference to the cells' gate reached vring at a current gain of 26 to 78: the flicker of the
  nb diode, the pb sink and the band feed's NMOS pair dominated, and pcas reached vring because its diode left the
  DAC mirrors at 0.12 to 0.2 V of vds, where their output resistance is low. Seven attempts are recorded, the first six at tt
  with the noise at 1 MHz: an RC filter on the band cells' gate alone, 99 pA/rtHz; with a filtered pcas for the
  cascodes that never switch, 68; with the nb chain at 16 times its area and 10 pF on nb and pcas, 42; with xm10 at
  twice the current density, which saturates the mirrors, 20.6; the whole circuit with the start-up timers and
  steered bits and the large nb chain, 22.1 (model jitter 8.9 ps at tt and 6.5 ps at ss, but at ff the model's dt_p
  step no longer settled as one pole); and the nb chain back at its first size, 28.3. That design had a 4 Mohm xhigh_po and 10 pF MOS filter on the band cells' gate, 2 Mohm and 4.2 pF on the integral
  units' gate, a 2 Mohm and 2 pF filtered pcas for the cascodes that never switch, and xm10 at twice pb's current
  density. Its feed's white part was -100.9 / -101.4 / -100.5 dBc/Hz at 1 MHz (tt / ss / ff) and the loop held lock,
  but its 1/f corner was is 1.7 to 3.2 MHz, from the flicker of xm6 and xm9 reaching vring through pcas and the bit
  cascodes, which run on the unfiltered pcas because they switch during calibration. The model's jitter was 23.7 /
  13.9 / 22.2 ps against 12 at the model's default kp of 1, which had been chosen for a loop gain of 0.35 with the
  ring's noise alone. With the DCO's whole noise the timing error at the detector is larger, so kp 1 gave a loop gain
  of only 0.04 to 0.06 and a bandwidth near 1 MHz, under the feed's 1/f corner. Chosen again from the loop gain with
  every measured source, kp 3 (about 1.8 ps) is the largest step that keeps it within 0.35 at every corner (0.25 /
  0.27 / 0.25), and with ki 1, the logic's reset values, the model gave 5.2 / 4.3 / 6.1 ps of jitter and 2.1 /
  2.2 / 2.3 MHz of bandwidth (model bench). kp 5 would give 2.8 ps at a loop gain of 0.54. The integral units' filter
  was then taken out again, as the next entry says.
- The filter on the integral units' gate (2 Mohm, 4.2 pF, with its own bypass timer) slowed that DAC's step response:
  two units at tt moved the DCO by +0.9 MHz at once and crept to +1.6 MHz over 200 ns, where the unfiltered DAC gives
  +2.0 MHz at once, and the loop bench's settling run oscillated. It was taken out again (the seventh attempt), which
  puts the integral units' own chain back into the feed: white part -101.9 / -102.3 / -100.9 dBc/Hz but a 1/f corner
  of 12 / 7 / 18 MHz, and the model's jitter at 25.4 / 13.5 / 44.7 ps. The band DAC's filters and the pcas diode stay.
  A filter on the units' gate that does not slow a code step (the units' drain-side kicks land on a low-impedance
  node while the noise path sees the filter) is the next step.
- Filters of microseconds would have made bias_ok wait for them. Each DAC has a timer (a pb copy into 2.5 pF,
  cleared while its feed diode carries no current) that holds transmission gates across its filters for about 5 us
  after bias_ok, so bias_ok keeps its meaning. On re-enable the current overshoots to 1590 uA 0.2 us after bias_ok
  and settles within 0.6 us of it, where it settled 0.32 us after bias_ok before.
- With the filter open, switching a band bit moved its mirror's channel charge onto the filtered gate, about 100 fC
  or 9 % of the band current, decaying over 50 us. The bits now steer between vring and a dump cascode to vss, so
  the mirrors never turn off, for about 0.42 mA more at band 35 at tt.
- The band DAC's filters broke the loop bench. The settling run at tt oscillated (hold_err 2547 ps) and the
  transistor run's skew walked with every decision dn. The filtered gate, a 52 us node, wandered by up to 0.8 mV in
  the run (0.3 to 0.4 mV in 100 ns), about 2 MHz on the DCO. A 300 ns deck of bias_gen, both DACs and the ring at ff
  read gate_f 0.8 mV off gate and vring 2 mV off with the loop benches' options (device bypass on), and 7 uV with a
  steady vring with bypass off (255 s of CPU against about 150 s) or with reltol 1e-4 (3.3 times the CPU): the
  wander is the simulator's, since a bypassed device's charge is not updated while its node moves slowly. Neither
  setting fits the CI budget. Taking the filters out instead (dac_band as before them) put the feed back at
  -75.7 dBc/Hz at 1 MHz, and the model's loop lost lock (model bench at tt: jitter 11.7 ns, lock_held 0). The filter
  capacitors are now MIM, which ngspice models as linear capacitors that bypass does not touch: 10.8 pF stacked on
  gate_f (2700 um2) and 2 pF on pcas_f. The same deck then reads gate_f within 40 to 130 uV of gate and vring within
  0.2 mV of the exact run; pcas_f still wanders by up to 4.7 mV, which the cascodes do not pass on (wrong in the
  settling run on the drawn core: pcas_f's MIM is now 10 pF, see dco_core layout).
- At ff the .op of any deck with dac_band's start-up timer ended on "true gmin stepping completed" with a
  non-solution (bias_gen's en_n at 0.64 V with en at vdd), so dco_range's ring and the loop's transistor run did not
  start. The timer's hold node, charged by 0.3 uA, was one cause: a weak keeper (W 0.42, L 0.5, under xhold_clear)
  now holds it at vdd once tripped, and dco_range converges at ff. The other is level_restore's latch, which sits on
  its trip point while the ring is held, a metastable operating point: the whole top's .op converges once the
  transistor run starts that latch decided by an initial condition.
- With the drawn dco_core, dco_range at ss stopped again on such a non-solution (its band 48 spot deck: pb 1.04 V
  and nb 0.61 V against 0.55 and 0.77 V, en_n at 0.64 V), with the keeper and the restorer's latch decided. The same
  deck converged with the timer's inverters tied, or with gmin at 1e-15 instead of ngspice's 1e-12; a resistor
  instead of the timer's current source did not help. With gmin 1e-15 for every simulation, the ff and ss decks that
  failed converged, and dco_range at ss gave 253.2 / 869.5 MHz on the extracted core. The setting went out again
  with the extracted core (see "dco_core layout"); the schematic runs converge without it.
- A PMOS in triode (W 0.42, L 20) as the filter resistor sat in subthreshold at 0.7 V, and the PMOS capacitor's gate
  leakage pulled the filtered gate 0.1 V off, so the DAC gave 267 uA for 855 uA. The resistor is an xhigh_po. ngspice
  gives that resistor's body no noise, so its 4kT/R (9 pA/rtHz at vring) is counted by hand.
- The first timer used a copy of the cells' gate into 0.4 pF and opened 0.2 us after bias_ok, before the filtered
  node had followed, and a PMOS-only bypass at 0.68 V was too weak. The timer is a pb copy into 2.5 pF and the
  bypasses are transmission gates.

- The integral DAC was rebuilt so that nothing shared sits between its units and vring. Each unit is a PMOS source
  (W 2.5, L 3) on a filtered gate, steered by its line between a switch into vring and a dump to vss, so the source
  never turns off, and a local feed (one pb copy, an NMOS pair, a diode of eight unit sources) sets the unit at
  10 / 8 uA against a band cell's 30 / 2 uA, a twelfth of a band step. Three attempts at the unit are recorded. A
  cascode into vring with its gate on a filtered pcas and a PMOS dump on the line (three devices a unit) failed: an
  off unit's drain rests one vsg above vss, so at a high vring the cascode conducts backwards from vring into the
  dump, and the unit read 3 % high at 1.2 V and 19 % high at 1.3 V at ss (operating points of bias_gen and both
  DACs). No fixed-gate device can block vring and still pass the current from 0.1 V above it, so the switch's gate
  swings rail to rail from an inverter in each unit (five devices a unit), kept. A shared cascode between the
  units' switches and vring, to keep vring's ripple off the units, cost more CPU in a dco_range spot transient
  (16.6 s against 15.0 s at ss) and was dropped. The modulator unit toggles at 200 MHz,
  where a drain that moves between the two paths costs charge every cycle: its two paths are cascodes whose gates
  swing between pcas and vdd in turn, with drivers on the unfiltered pcas, since their edges would drag a filtered
  line; with sd high the unit is 0.1 % of the feed's noise at 1 MHz (.noise at tt). Band LSB over unit, dac_tb
  at vring 0.9 V: 11.999 / 11.989 / 12.007 (tt / ss / ff), and 12.086 at ss -40 C
  1.71 V with high passives (dac_ratio_tb, signoff sim with the row's temperature), where the former unit collapsed
  to 0.374 uA (ratio 27.6, crossing run A); the unit is now 0.890 uA there. A 2-unit step into vring held at
  1.07 V reaches 100.0 / 100.009 / 99.997 % of its final value 20 ns after the step and moves 0.0 / -0.009 /
  0.003 % more over the next 200 ns (dac_tb); the modulator unit's offset is -0.020 / -0.016 / -0.008 units
  (square) and -0.017 / -0.015 / -0.011 units (17 of 25). All schematic.
- E1: cal, a new input of both DACs and of the analog top, holds every DAC filter bypassed while it is high; it
  replaces dac_band's start-up timer, whose L 20 pull-up (xalive_p) also had no valid model at ss 105 C ("Pclm is
  not positive", an operating point of bias_gen and dac_band). With cal, dac_band's bit cascodes and their
  inverters, and the cells' diode cascode, sit on the filtered pcas_f; the bits switch only while cal holds the
  bypass on.
- The feed's noise, .noise of bias_gen and both DACs into vring held at 1.07 V at tt (the model's feed deck, band
  40 and 64 units before, band 38 and 64 units after), by block at 1 MHz: before, 61.3 pA/rtHz, bias_gen 92 %
  (xm6 52 %, xm7 18 %, xm3 9 %, xm5 6 %, xm9 4 %, all through dac_int's unfiltered nbias and summing mirrors),
  dac_band 4.4 %, dac_int 3.6 %; white part 16.6 pA/rtHz and 1/f corner 9.5 MHz by the model's fit (white plus
  K/f over 1 kHz to 10 MHz). With the new dac_int alone: 13.3 pA/rtHz, dac_band 91.7 % (its cells' own noise),
  dac_int 6.5 %, bias_gen 1.8 %, but 9.0 nA/rtHz at 1 kHz (bias_gen's xm6 and xm7 71 %, dac_band's feed pair
  22 %, through the band filter at 2.8 kHz), so the fit's corner was 1.4 MHz. Six attempts at the corner, each
  read by the fit at tt (and ss / ff where run): xm6, xm7 and xm9 and both feed pairs at 16 times their area,
  460 kHz; the band cells at L 1 (W 20, four times their area, which also lowers the filter's corner), 214 / 159 /
  348 kHz; xm6, xm7 and xm9 at L 8 (64 times the first area) and the band gate resistor at 8 Mohm, 148 kHz at tt
  and 191 kHz at ff; both feed pairs at L 8, 150 / 135 / 191 kHz (no gain: xm8, the pb diode, leads at 1 kHz, and
  its geometry is the pb convention that prop_pulse's sources depend on); the band cells at L 1.5 (W 30, nine times
  the first area), 111 / 109 / 133 kHz with the white part at 11.4 / 12.3 / 10.7 pA/rtHz, kept. After, with pb
  back at 10 uA (below), at tt: 12.1 pA/rtHz at 1 MHz (dac_band 92 %, dac_int 7.9 %, bias_gen 0.1 %), 1.44 nA/rtHz
  at 1 kHz (bias_gen 82 %); fit 11.3 / 12.2 / 10.6 pA/rtHz white and 111 / 109 / 130 kHz corner. With the ring gain
  of the committed parameter sets the white part is -105.3 / -106.1 / -104.9 dBc/Hz at 1 MHz against the ring's
  -104.9 / -103.9 / -104.0. ngspice gives xhigh_po's body no noise: the 8 Mohm's 4kT/R adds
  about 2 pA/rtHz at 1 MHz by hand. Schematic, with band 38 / 51 / 29 and vring 1.07 / 1.105 / 1.098 V.
- The 8 Mohm and the cells' gates (18.8 pF, 64 % of gate_f's 30 pF) hold a shift for a quarter of a millisecond. In
  dco_headroom, where the ring is held while the top code lifts vring to 1.76 V, the cells and units sat in triode at
  the operating point; at the release their gate charge moved dac_band's gate_f by 32 mV and dac_int's by 22 mV,
  and the top frequency read 1354 MHz at tt instead of 1090. The bench now clamps vring at 1.2 V through a switch
  while the ring is held. The loop decks start vring at its lock value by an .ic, and dac_tb forces it, so they
  see no such step; in the product cal holds the bypass until the search has ended. Under device bypass the band
  gate_f moved 0.04 mV and dac_int's 0.16 mV in dac_tb's transient.
- bias_gen's operating point fell back to gmin stepping at ff at every .dc point: from all nodes at zero, Newton
  fails on xr1's voltage-dependent xhigh_po body (an ideal resistor in its place converges at once). A .nodeset
  near the running state inside bias_gen removes it; dco_range's DAC sweeps at ff take 6.7 to 8.1 s of CPU against
  33 to 40 s. The longer nb chain has less channel-length modulation between xm6 and xm7, so pb's current rises:
  iref read 10.22 / 8.77 / 12.17 uA against 10.00 / 8.60 / 11.92 before (bias_gen_tb); xm7 at 98 % of xm6's width
  puts it back at 9.995 / 8.578 / 11.909 uA, so pb's copies (prop_pulse's sources among them) keep their currents.
- Crossing runs on this feed (`signoff sim benches/crossings.toml`, schematic feed, extracted dco_core): band LSB
  over unit 12.07 at A and 12.00 at D, and the 2-unit step at A 100.03 % at 20 ns with -0.03 % after (dac_tb,
  before pb was set back to 10 uA, which moves no ratio); vring at the top code 1.243 / 1.091 / 1.281 / 1.141 V,
  unit error at the top vring -0.34 / -0.27 / -0.86 / -0.21 %, top frequency 759.1 / 1221.9 / 1153.1 / 968.7 MHz
  at A / B / C / D (dco_headroom). At C the ring now starts, since the bench holds it. At A the top frequency is
  still under 800 MHz (747 before): the unit no longer collapses (0.890 uA against 0.374), but every feed current
  follows bias_gen's reference, 7.22 uA there against its 7.5 uA floor (bias_gen_tb at A).
- dco_range at ss stopped on its own ring run at the new top current (1104 to 1108 uA: "not settled", -0.31 to
  -0.41 % against 0.3 %): the run starts vring 40 mV above its value, from a line through the two nearest points,
  and 8 cycles do not settle it. With 12 settling cycles (a scratch copy of the bench) it gives 253.8 / 915.8 MHz,
  overlap 8.03 % and an integral span of 10.08 band steps at ss; 262.1 / 1067.2 MHz, 8.59 %, 10.17 steps at tt and
  269.8 / 1260.7 MHz, 9.23 %, 10.27 steps at ff with the bench as it is (extracted dco_core, schematic feed). Not mended yet: the bench's start and window.
- dco_range's CPU (`signoff sim`, whole command): 156.8 / 137.6 s at tt / ff against 131.6 / 176.9 s before, and
  194.6 s at ss with 12 ring cycles against 149.5 s. The eight spot transients through the DACs take about 17 s each
  against 11 s: their cost follows the device count, 5 a unit (640 in dac_int) against 3 (384), and a unit cannot
  have fewer while its switch into vring is a PMOS that needs its line inverted; the nodeset saves 20 to 27 s of
  DAC sweeps at ss and ff.

### Feed flicker, seventh to ninth attempts

The row feed_flicker_corner (the fit S(f) = W (1 + fc / f) of the current into vring over 100 kHz to 100 MHz, at
most 200 kHz) read 254.9 / 202.4 / 336.6 kHz (tt / ss / ff) after the six attempts above. `make noise-budget` stops
in its ring part (characterise.dtp_deck with no kp: "IndexError: list index out of range" at kp_source), so each
prediction here is the budget script's own feed deck (model/noise_budget.py's budget_deck: one .noise of bias_gen,
dac_band and dac_int at the model bench's lock codes, band 39 / 51 / 29 and 64 units, each xhigh_po body's 4kT/R
counted through its transfer to vring), run alone at each corner with a scratch driver, with the same fit as the
model bench; it gave the model bench's figures to the digit on the block as it was. All schematic feed.

- Analysis on the block as it was: the 8 Mohm gate filter's body (xgate_r) is 64 / 64 / 62 % of the feed's noise
  at 100 kHz and 3 / 3 / 4 % at 1 MHz, a 1/f^2 tail above the filter's 0.66 kHz pole that the fit reads as flicker.
  Refitted without dac_band's filter bodies (the gate's, and the pcas filter's at 2 to 7 % of the noise at 100 kHz)
  the corner is 55.9 / 35.4 / 94.6 kHz: their tails make 199 / 167 / 242 kHz of it, the cells' own flicker (b5,
  b4, base and b3 mirrors) the rest. Above the pole the tail's power is
  4kT/R (gm / (2 pi f C))^2, falling as 1/(R C^2), with gm the cells' and C the 30 pF on gate_f (10.8 pF of MIM and
  18.8 pF of the cells' gates). Within the 0.4 V of headroom the cells' gm at their current is fixed, so R or C.
  Four times the resistance costs 2766 um2 of resistor (below); the same from capacitance, twice the 30 pF, needs
  30 pF more of MIM, about 7500 um2 stacked two high.
- Seventh attempt, kept: xgate_r at 32 Mohm (W 0.35, L 4336 um; 27.2 / 31.97 / 36.8 Mohm at ff / tt / ss), the
  capacitance as it was. Predicted 119.2 / 85.4 / 178.6 kHz, with the body then 32 / 32 / 30 % of the noise at
  100 kHz; the model bench (`signoff sim` model at each corner) gives 119.2 / 85.4 / 178.6 kHz, met at every corner.
  Refitted without dac_band's filter bodies it is 48.2 / 29.5 / 83.3 kHz, the cells' flicker; the pcas filter's
  2 Mohm body is now 8 / 5 / 13 % of the noise at 100 kHz and dac_int's 4 Mohm gate body 5 / 3 / 8 %. Added area: no MIM;
  resistor body 1518 um2 against 379 (0.35 x 4336 um), and by the kit's xhigh_po generator in Magic (snaked, no
  guard ring) 32.7 x 111.1 um = 3635 um2 in 40 strips of 108.4 um against 7.8 x 111.1 um = 869 um2 in 10, so
  2766 um2 more. The pole falls to 0.17 kHz (a time constant of about 1 ms), which cal's bypass keeps out of the
  band search. Leakage on the larger resistance: gate_f sits 17 / -3 / 17 uV from gate at the lock codes (.op of
  the feed deck at tt / ss 105 C / ff; 5 / -1 / 4 uV at 8 Mohm) and 28.9 uV at ss -40 C (dac_ratio_tb's operating
  point; 7.2 uV at 8 Mohm), under 0.05 % of the band current at the cells' gm/ID. Under device bypass gate_f moves
  1.4 / 1.1 / 1.9 uV peak to peak over dac_tb's transient (its deck with a probe added, tt / ss / ff).
- The other rows on this block (`signoff sim` at each corner, schematic feed, extracted dco_core where listed):
  dac_tb's ratio 11.997 / 11.989 / 12.005, settle 100 / 100.009 / 100 %, creep 0 / -0.009 / 0 %, modulator offsets
  -0.020 / -0.016 / -0.008 units (square) and -0.017 / -0.015 / -0.011 (17 of 25), as before; dco_range 262.11 /
  253.77 / 269.47 MHz low, 1067.8 / 916.27 / 1260.8 MHz high, overlap 8.61 / 8.08 / 9.25 %, composition error
  0.15 / 0.19 / 0.12 %; dco_headroom 1.193 / 1.164 / 1.218 V at the top code, unit error -0.33 / -0.38 / -0.30 %.
  dac_ratio_tb at ss -40 C reads 12.068 against 12.086: its band LSB fell 0.11 % at ngspice's default reltol of
  1e-3, and with reltol 1e-6, abstol 1e-15 and vntol 1e-10 the all-on band current of the two blocks agrees within
  2.5 ppm, so that move is the simulator's tolerance, not the resistor. bias_gen_tb has no dac_band.
  The model bench: jitter 2.68 / 2.55 / 3.73 ps (mean 2.59 / 2.50 / 3.61) against 2.76 / 2.61 / 3.80, with the
  DCO 3 dB higher 5.06 / 4.94 / 7.13 ps, bandwidth 1.02 / 1.43 / 0.78 MHz (1.01 / 1.25 / 0.76 before), loop gain
  0.238 / 0.256 / 0.190 (0.233 / 0.248 / 0.185), spur
  -55.5 / -57.4 / -53.1 dBc, feed white part +0.18 / -1.01 / -0.58 dB over the ring's (the fit's floor now lies
  nearer the spectrum's, within 0.9 / 1.2 / 1.1 dB of it against 2.0 / 1.8 / 2.3), dco_noise -101.9 / -101.8 /
  -101.4 dBc/Hz, cold lock 20.81 / 20.81 / 19.53 us, lock held at every corner. Relock (a stretch row at 5 us) is
  5.05 / 5.15 / 4.91 us against 4.97 / 5.23 / 4.85: the worst of four seeds whose own spread is 0.14 us at tt, and
  a feed with another corner draws other noise sequences, so tt now reads 0.05 us over the stretch (four reference
  periods later than before) and ss 0.08 us earlier.
- CPU (`signoff sim`, the whole command, two runs at a time on a shared machine): model 457 / 369 / 443 s against
  410 / - / 428 s for the block as it was in the same conditions (tt / ss / ff); the difference lies in decks that
  hold no dac_band (dtp 231 against 206 s at tt), and the decks through the DACs (dac, spot, feed_noise) took the
  same. dac_tb 46 / 44 / 38 s, dco_range 195 / 176 / 201 s, dco_headroom 85 / 91 / 81 s.
- The eighth and ninth attempts were not needed and not made.

### Temperature and supply

The DCO at fixed codes is judged by dco_fixed_codes (a command bench; rows dco_drift, at most 3 band steps, and
dco_supply, at most 1 % per 100 mV, at every corner). At the corner's process, supply and passives it finds the lock
codes for 800 MHz (the band whose mid-code lies nearest, and the integral word), then holds them at -40 and 105 C
and at 5 % below the corner's supply. Each case's feed (bias_gen and both DACs on transistors) gives its current by
.dc into vring held over a few points, the drawn ring fed from a bench current gives vring and frequency by two
transients of 14 cycles (about 18 ns) near that current, and the case's frequency is where the two meet. The band
step is the composed frequency of the next band at the same units. The feed decks alter one DAC pair between codes:
a deck with a DAC pair per code cost 32.5 s of CPU for the codes search against 4 s. All figures below are
`signoff sim` of dco_fixed_codes with the schematic feed and the extracted dco_core, unless named otherwise.

- Baseline, the first attempt's (bias_gen as it was; tt / ss / ff): drift 8.29 / 22.19 / 3.87 band steps (82.8 /
  166.3 / 51.9 MHz over band steps of 9.98 / 7.49 / 13.40 MHz), supply 1.37 / 1.28 / 4.50 % per 100 mV, of which
  bias_gen's pb current alone moved 1.25 / 0.84 / 4.63 % and the feed's current 1.81 / 1.41 / 5.15 %. At the
  same current the ring itself ran 6.4 % slower at -40 C than at 27 C at tt (886 uA) and about 9 % slower at
  -40 C than at 105 C at ss (840 uA; lines through each temperature's two ring runs), while the reference barely
  moved (pb at -40 / 27 / 105 C at tt: 9.77 / 10.09 / 9.84 uA).
- A design failure under it: at ss -40 C 1.71 V the reference current was 7.22 uA (bias_gen_tb), under its 7.5 uA
  floor. Cause: vsg(xm3) (1.14 V there) and vgs(xm1) (0.57 V) left the follower xm2 4 mV of vds (pref 0.571 V,
  core 0.567 V, drive at 1.705 V, an operating point of bias_gen alone), so the loop ran out of headroom and iref
  fell with it. The same limit made the ff move with supply: at ff -40 C the core voltage fell 4 % per 100 mV
  below 1.89 V. Fix: xm1 at a lower current density (lower vgs) and the reference mirror (xm3, xm4, xm5, xsense)
  four times wider, deeper in weak inversion (lower vsg): pref stands 15 mV over core at ss -40 C 1.71 V and iref
  is 9.25 uA there.
- The coefficient's means, each from a .dc temperature sweep of bias_gen alone (a pb copy into 0.9 V as in
  bias_gen_tb, iref at 105 C over iref at -40 C, tt 1.8 V): as it was 1.011; r1 with 20 / 30 / 40 % of its
  resistance in high_po (body +514 ppm/K) 0.990 / 0.981 / 0.972; with 25 % in n-diffusion (+1422 ppm/K) 0.956;
  xm1 at W 4 and 8 with r1 unchanged 0.912 and 0.884. With r1 reset for 10 uA at tt 27 C: xm1 at W 8 / 12 / 16
  gave 0.893 / 0.875 / 0.863 at tt and 0.890 / 0.872 / 0.859 at ff; W 8 and 12 with 25 and 15 % n-diffusion
  0.843 and 0.845. xhigh_po's body is the most negative of the kit's resistors (-2470 ppm/K), so a second type
  only makes iref's coefficient more negative, as a lower xm1 density does; the density alone reaches it and
  leaves r1's process spread as it was. A PTAT share was not needed. At ss every variant read 7.21 to 7.22 uA at
  -40 C, the headroom limit above.
- What the ring asks, from the first attempt's runs (each corner's lock codes, drift against the log of the
  hot-over-cold reference ratio, about 630 MHz a unit at tt and ss and 560 at ff): a ratio of 0.843 to 0.927 at
  tt, 0.875 to 0.937 at ss and 0.814 to 0.939 at ff keeps the drift within 3 band steps; 0.90 sits inside all
  three.
- First attempt: xm1 W 12 (r1 52.6 kohm) and xm5 cascoded (below): drift 0.94 / 1.29 band steps and supply
  0.86 / 0.98 % per 100 mV at tt / ss. At ff the codes deck's operating point was a non-solution (0.125 A into
  vring, 0.69 mA in the pb copy): gmin stepping at ff -40 C ended there once the cascode's node nb_c was added.
  Fixed by seeding nb_c, nb and pb in bias_gen's nodeset; the bench now fails on such a point (pb copy over 50 uA
  or a DAC over 3 mA). Then ff: 0.26 band steps, 0.85 % per 100 mV.
- Second attempt, xm7 cascoded too (below): drift 1.29 / 0.65 and supply 0.64 / 0.82 at tt / ss; but at ss -40 C
  iref was still headroom-limited (pref 5 mV over core, drive at 1.68 V), which flattened ss's coefficient by luck.
- Third attempt, kept in part: xm1 W 8 and the reference mirror at W 320: drift 0.08 / 1.61 / 0.50 band steps,
  supply 0.64 / 0.83 / 0.59 % per 100 mV.
- Fourth attempt, kept: xm1 W 7 (r1 56.0 kohm, 1.4 uA/um, gm/ID about 15), centring the drift between the
  corners: drift 0.48 / 0.95 / 0.79 band steps (+4.8 / -6.9 / +10.8 MHz over steps of 10.00 / 7.28 / 13.72 MHz),
  supply 0.65 / 0.83 / 0.59 % per 100 mV, read before the bench's time-step mend below; with the mended bench
  (three feed points a case) the same design reads drift 0.58 / 0.94 / 0.86 band steps (+5.8 / -6.8 / +11.8 MHz)
  and supply 0.54 / 0.68 / 0.55 % per 100 mV, all met. iref (bias_gen_tb) 9.992 / 8.329 / 12.187 uA, and 9.251 uA at ss
  -40 C 1.71 V. By the .dc sweep (pb copy into 0.9 V) iref falls 10.4 / 10.0 / 10.5 % from -40 to 105 C; at the
  crossings 10.82 uA (ff 105 C 1.71 V), 11.74 uA (ss 105 C 1.71 V, passives low) and 8.73 uA (ff -40 C 1.89 V,
  passives high). With ss's process and low passives at 1.71 V iref passes 12.5 uA between about -30 and 0 C
  (12.76 uA at -25.5 C), which is no corner or crossing of the specification.
- Supply: bias_gen's outputs followed vdd through its mirrors as well as its headroom. With the headroom mended
  at W 12, pb still moved 0.70 % per 100 mV at tt (the core 0.06 %): the PMOS copy xm5, whose drain sits at nb,
  0.38 %, and the NMOS copy xm7, whose drain is pb itself, 0.31 % (meters in the branches, .dc of vdd; xm7 at
  L 16 gave the same). xm5 now runs under a low-vt PMOS cascode with its gate on pref, so its vsd is vsg(xm3) -
  vsg(xm5c), 0.38 V at tt, whatever vdd is; xm7 runs under a low-vt NMOS cascode with its gate on nb, at 0.24 V of
  vds. pb now moves 0.11 / 0.14 / 0.10 % per 100 mV (tt / ss / ff) and the feed's current 0.69 / 0.71 / 0.69 %: the
  DACs' own output resistance carries about 0.58 % of it at every corner (their pb mirrors, xfeed into an NMOS
  diode, see vdd directly). The DCO's 0.54 / 0.68 / 0.55 % is that feed move by the ring's gain exponent (0.77 /
  0.69 / 0.87, 0.53 / 0.49 / 0.60 %) and the ring's own move at a fixed current, +0.04 / +0.19 / -0.02 % per
  100 mV (its enable devices' gates and the restorer are on vdd). The DACs were not changed.
- Cost: bias_ok's delay after en (bias_gen_tb) is 0.66 / 0.77 / 0.56 us against 0.37 / 0.43 / 0.31 us before, the
  four-times-wider mirror on pref charging slower; bias_gen draws 141.9 / 111.6 / 184.1 uW against 141.1 / 113.4 /
  179.8 uW, and 4 to 7 nW with en low against 0.4 to 1.5 nW. Gate area rises
  by about 1000 um2 (xm3, xm4, xm5 at W 320 to 328, xsense at 160, the two W 80 cascodes).
- The composition against full transients (the bench's `--full`, `signoff sim` with a scratch configuration that
  adds it as a bench): each case run for 14 cycles through bias_gen, both DACs and the drawn ring at the lock band
  and the whole units below the word (band 39 / 55 / 29, 68 / 58 / 59 units at tt / ss / ff). First run: composed
  against full, corner +0.008 / -0.023 / -0.061 %, low supply -0.172 / -0.302 / -0.070 %, cold -0.036 / -0.161 %
  (tt / ss), hot -0.152 / -0.121 % (tt / ff), so the bench read the supply move 0.20 and 0.32 % per 100 mV high at
  tt and ss. The DACs' mean current in the full transient at ss lay within 0.08 / 0.11 % (corner / low supply) of
  their .dc current at the mean vring (a meter added to that deck), so the error was the ring's: the cases other
  than the corner guessed 600 MHz for their window and so ran 45 time steps a cycle at 800 MHz, which reads a
  trap-integrated ring slow. The step is now a 60th of the faster of the guess and the target. Second run,
  composed against full: corner -0.001 / -0.046 / -0.043 %, low supply -0.084 / -0.180 / -0.008 %, cold -0.070 /
  -0.090 %, hot 0.000 / -0.009 %. From the full transients alone the drift is 0.54 / 0.98 / 0.85 band steps and the
  supply move 0.45 / 0.53 / 0.59 % per 100 mV, against the bench's 0.58 / 0.94 / 0.86 and 0.54 / 0.68 / 0.55: the
  drift agrees within 0.04 band step; the supply figure reads 0.09 / 0.16 % per 100 mV high at tt / ss and 0.04 low
  at ff, from the remaining composition error at the low supply. The full transients cost 91 / 57 / 57 s of CPU
  for the four or three cases, which the bench's budget does not hold. Three feed points a case instead of five
  or six moved the drift by under 0.003 band step and the supply figure by under 0.0001 %.
- The bench's own failures: its first ss run found four rising edges in the cold ring's window (the window was
  set for 800 MHz and the cold ring ran at about 600 MHz), so the other cases' first guess is 0.75 of the target;
  its first ff run's feed points ended above the hot ring's vring (0.94 V against the corner's 1.10 V), so each
  case's .dc points reach 0.24 V toward where its ring lies.
- CPU of dco_fixed_codes (the whole command, `signoff sim`, two runs at a time on a shared, loaded machine): 64.2 /
  43.8 / 41.2 s (tt / ss / ff), within the 1.5 CPU-minutes a corner; ss and ff have one temperature case fewer.
  The dearest decks are tt's cold and low-supply feeds (11.0 and 8.1 s), where every .dc point of bias_gen starts
  a dynamic gmin stepping; the corner's feed needs none. bias_gen_tb runs in about 1 s a corner.
- The other rows on the kept design (`signoff sim`, schematic feed, extracted dco_core where listed; tt / ss / ff):
  bias_current 9.992 / 8.329 / 12.187 uA and bias_current_ss_n40C 9.251 uA; dac_tb's ratio 11.997 / 11.989 /
  12.006, settle 100 / 100.01 / 99.997 %, creep 0 / -0.010 / 0.003 %, as before; dac_ratio_tb at ss -40 C 12.074
  (12.068 before); dco_range at ss / ff 247.78 / 275.92 MHz low (253.77 / 269.47 before), 898.25 / 1282.2 MHz high
  (916.27 / 1260.8), overlap 8.13 / 9.20 % (8.08 / 9.25), composition error 0.18 / 0.08 % (0.19 / 0.12), since
  iref at ss 105 C fell from 8.58 to 8.33 uA and at ff -40 C rose from 11.91 to 12.19 uA; dco_headroom 1.193 /
  1.155 / 1.224 V at the top code, unit error -0.33 / -0.36 / -0.31 %. At the crossing ss -40 C 1.71 V
  (benches/crossings.toml): bias_gen_tb 9.251 uA, and dco_headroom's top frequency 931.5 MHz against 759.1 MHz
  before, with vring at the top code 1.297 V (limit 1.31) and unit error -0.51 %. The other crossings' iref:
  10.82 uA (ff 105 C 1.71 V), 11.73 uA (ss 105 C 1.71 V, passives low), 8.73 uA (ff -40 C 1.89 V, passives high).
- The start-up bench (merged from the start-up work, `signoff sim` startup) on the kept bias_gen: startup_dac_settle
  0.0011 / 0.058 / 0.010 band steps and startup_bias_ok 0.58 / 0.69 / 0.49 us (tt / ss / ff), both met; bias_ok
  comes later than the 0.29 / 0.35 / 0.24 us recorded in "Start-up", from the wider reference mirror. CPU 24.7 /
  25.5 / 31.1 s.
- `make drift` at tt (`signoff sim` of model/drift.toml, the model on characterisations at -40 and 105 C with this
  bias_gen, schematic feed, extracted dco_core; 957 s of CPU): at N = 16 both ramps hold, 16.85 ps (warming) and
  16.94 ps (cooling) of largest skew, the word between 61.0 and 67.6 units, no rail. At N = 8 both ramps rail (the
  word from 59.65 to 0 warming and from 64.48 to 128 cooling). On the same two parameter sets, at the 400 MHz lock
  codes the DCO moves +17.2 % from -40 to 105 C (band 8, 59.7 units, calibrated cold: +5.08 band steps) and
  -19.4 % from 105 to -40 C (band 2, 64.5 units, calibrated hot: -6.31 band steps), against +0.42 and -0.70 band
  steps at 800 MHz. The ring's own temperature coefficient at a fixed current grows at the low currents of the
  400 MHz bands, and one coefficient of the reference, a scale on every code, cannot cancel both ends of the
  range: dco_drift judges the 800 MHz lock codes only. Not mended here.

#### r1's temperature coefficient as ngspice gives it (a design failure, open)

- The coefficient above rests on r1, an xhigh_po, whose body in the kit is a resistor with an expression in its
  own voltage; ngspice applies no tc1 or tc2 to such a resistor, so the body is flat in temperature (kit r1 at
  tt: 53.93 / 53.94 / 53.91 kohm at -40 / 27 / 105 C; a plain 1 kohm resistor with tc1 -2.47e-3 reads 1161 / 995
  / 802 ohm at the same points, and the same 1 kohm written as an expression holding v() reads 1000 at all
  three). The kit's card gives the body tc1 -1.47e-3 - 5e-7 x 2000 ohm/sq = -2.47e-3 /K and tc2 2.7e-6. high_po,
  generic_po, generic_nd and generic_pd keep their coefficients in ngspice (R(105 C) / R(-40 C) 1.075 / 1.138 /
  1.228 / 1.200 at tt). The "-2470 ppm/K" of the notes above is the card's and was never simulated: today's -10
  % of iref is vgs(xm1)'s alone (core 0.595 / 0.560 / 0.522 V at tt), and r1 and r2 as plain resistors carrying
  the card's coefficients (R0 from the kit's r1 and r2 at 25 C; scratch decks of bias_gen alone, pb copy into
  0.9 V as in bias_gen_tb, one operating point per temperature) give iref 8.824 / 10.048 / 11.814 uA at tt (-40
  / 27 / 105 C), 7.792 / 8.880 / 10.430 uA at ss and 10.225 / 11.649 / 13.718 uA at ff: iref rises 34 % from -40
  to 105 C at every corner (ratio 1.339 / 1.339 / 1.342) against 0.896 / 0.900 / 0.895 as simulated, and passes
  12.5 uA at ff 105 C. By dco_fixed_codes' sensitivity (0.53 to 0.75 band steps for each 1 % of the ratio at 800
  MHz) the DCO would drift some 25 to 35 band steps at fixed codes, against dco_drift's 3. Measured: with r1 and
  r2 in bias_gen written as plain resistors with the card's coefficients (value from the corner's sheet
  resistance, 17.04 and 42.69 squares plus 185 ohm of heads; a scratch edit, not committed) `signoff sim`
  dco_fixed_codes at tt reads dco_drift 25.10 band steps (668.73 MHz cold to 918.12 MHz hot, pb 8.92 / 10.14 /
  11.91 uA) and n8_drift_band_steps 15.40, with dco_supply 0.564 % per 100 mV as before; at ff dco_drift 23.26
  band steps (800 to 1066.36 MHz hot) and n8_drift_band_steps 16.87; at ss the bench stopped, its cold ring
  below the window's 600 MHz guess (four edges in the window); bias_gen_tb 10.046 uA at tt and 8.823 uA at tt
  -40 C. D4 is not answered on the card's resistor. Cause: the kit's poly body model and ngspice. Fix, not
  built: the coefficient from resistors whose coefficient ngspice applies (high_po: +530 ppm/K), with vgs(xm1)
  near its zero-temperature-coefficient density so that iref keeps its 0.90. Scratch trials with r1 and r2 in
  high_po (w 0.35, l 58 and 145) and xdet at 0.45 x xm1: xm1 W 2 / 3 / 4 give iref ratios 0.885 / 0.859 / 0.840
  at tt and 0.882 / 0.857 / 0.838 at ff, but at ss -40 C 1.71 V iref stops at 9.27 uA for every width, pref 6 mV
  over core: the loop's headroom (vgs(xm1) + vsg(xm3) under vdd) binds once r1 is lower cold, so the fix needs
  that headroom too (a lower-threshold mirror, which then moves xm5c's bias). The DAC filters' and
  level_restore's xhigh_po carry the same omission (their poles and the restorer's bias move with temperature on
  the card and not in simulation).

#### The 400 MHz lock codes (N = 8)

- dco_fixed_codes now also prints the drift at the corner's 400 MHz lock codes (n8_drift_band_steps, no row).
  The 400 MHz corner ring runs beside the 800 MHz ones, one codes deck and one feed deck a case carry both
  targets' configs on their own .dc points, and each case away from the corner has one ring run at its feed's
  current at its expected vring, made a line on the corner's 400 MHz slopes. At tt cold the single run composed
  358.252 MHz against 358.032 MHz from two runs (0.017 band step), and the 800 MHz figures were unchanged to the
  last printed digit. All figures here are `signoff sim` dco_fixed_codes, schematic feed, extracted dco_core.
- n8_drift_band_steps 4.91 / 5.90 / 4.11 (tt / ss / ff; +64.6 / +59.5 / +68.3 MHz over band steps of 13.16 /
  10.08 / 16.58 MHz, at band 5 62.3 units / band 8 69.9 units / band 2 66.9 units), against 0.54 / 0.86 / 0.82 at
  800 MHz. CPU of the whole bench, the former and this one run back to back at each corner beside a `make
  drift` run: 33.1 and 34.1 against 47.2 and 47.2 s at tt, 23.4 against 32.5 s at ss, 25.1 against 39.6 s at ff
  (+13.6 / +9.1 / +14.5 s); on a busier machine the same bench read 53.7 to 79.6 s.
- What the ring asks (each case's "ring at" figure in the bench's log: the ring's own current for the target at
  that temperature, on the line through its runs). tt: 998.7 / 932.7 / 900.4 uA at 800 MHz and 473.5 / 407.5 /
  359.8 uA at 400 MHz (-40 / 27 / 105 C); ss: 1054.1 / 970.1 uA and 497.1 / 386.2 uA (-40 / 105 C); ff: 936.0 /
  828.3 uA and 448.1 / 329.7 uA (-40 / 105 C). From cold to hot the ring wants 98 / 84 / 108 uA less at 800 MHz
  and 114 / 111 / 118 uA less at 400 MHz: nearly a fixed offset, not a fixed share. A reference that scales every
  code alike gives a fixed share, so it takes 2.3 to 2.5 times as much current off the 800 MHz codes as off the
  400 MHz ones.
- Fifth attempt, by arithmetic on those figures (not built): the hot-to-cold ratio of the reference that brings the
  400 MHz drift down while dco_drift stays within 3. Each 1 % of that ratio moves the 800 MHz drift by 0.62 / 0.75 /
  0.53 band steps and the 400 MHz drift by 0.27 / 0.30 / 0.25. ss's 800 MHz drift (-0.86 signed) reaches -3 at 2.9 %
  more negative a ratio (0.874 against today's 0.90), and there the 400 MHz drift is still 4.14 / 5.05 / 3.40.
  No single coefficient keeps the 8 units at N = 8: `make drift` calibrated at the worst residual leaves 64 - 8 -
  about 15 units, 41 units or about 3.4 band steps, for the drift.
- A split coefficient does: the band DAC's base current (17 cells, 255 uA at tt, 27 % of the 800 MHz feed and 63
  % of the 400 MHz one) carries the offset and the band and integral cells the share. Solving both targets'
  figures for the two ratios (105 C over -40 C): base 0.631 / 0.649 / 0.599 and cells 1.029 / 1.048 / 1.022 (tt
  / ss / ff), where both follow pb's 0.90 today. The base then wants about -3200 ppm/K and pb about +200 ppm/K.
  On resistors whose coefficient ngspice applies (all rise with temperature, previous subsection) a vgs/R
  current reaches about 0.70 at best (vgs(xm1)'s 0.86 to 0.88 over generic_nd's 1.228), so both lines need a
  PTAT share (a delta-vgs over R current) mixed with a vgs/R one, as a bandgap-style current reference does.
  Model check (model/drift.py's ramps as committed, the slew gear off, worst residual, on the parameter sets of
  `signoff sim model/drift.toml drift`, with the hot set's base and cell currents replaced by the ratios times
  the cold set's; development script, not a bench): at ff, base 0.60 and cells 1.022 hold N = 8 and 16 both ways
  with 47.1 to 48.4 units from a rail and at most 64.6 ps of skew at N = 8 and 31.3 ps at N = 16 (the DCO at N =
  8's codes moves +-0.95 % against +18.6 / -17.6 % today, where both N = 8 ramps lose lock); base 0.70 / cells
  1.0 leaves 28.2 units (46.3 ps), and base 0.80 7.9 units with lock lost at N = 8 (7.8 ns: the integral's
  quarter step at N = 8 does not follow 14 % in 1 ms). At tt, base 0.631 / cells 1.029 leaves 25.1 to 33.0 units
  (36.3 ps at N = 8, 16.0 at N = 16), base 0.60 / cells 1.03 31.7 to 38.0 (34.9 ps), base 0.70 / cells 1.03 11.1
  to 19.0 (71.9 ps). A base ratio of 0.55 to 0.65 with the cells at 1.02 to 1.05 keeps the plan's 8 units at
  both ratios at tt and ff; ss has no model check (below). It needs a base current of its own coefficient in
  dac_band, from a second reference line of bias_gen (a port on both and on the top) or a local reference inside
  dac_band, with its own filter since the base's noise reaches vring as the cells' does; and pb's coefficient
  set to the cells' ratio. Not built here: dac_band and the top are other blocks.

#### `make drift` (R7, E3)

model/drift.py now tracks as the logic is built (model.loop.run with the ratio's ki scaling, which it left out
before; the slew gear off, as pundex_logic builds it with SlewKi 0) and starts each ramp from the search's worst
residual with the drift's sign: the lock band's frequency is offset, as a band DAC error at a binary carry would
offset it, so that the word starts one band step and one count (3.125 MHz) from mid-code toward the rail the drift
heads for (15.4 units at tt N = 16); an end band (0 or 63), which the search cannot overshoot, starts where it
locks. It prints each ramp's least distance to a rail and fails under 8 units. Figures are `signoff sim
model/drift.toml drift` on today's bias_gen (schematic feed, extracted dco_core).

- tt (403.2 s of CPU): N = 16 holds, 37.96 units from a rail warming (word 48.61 to 37.96, band 40) and 45.33
  cooling (80.35 to 82.67), skew 16.10 / 16.74 ps. N = 8 loses lock both ways: warming from 49.28 to 0.49 units
  (band 8, carry offset +11.93 MHz), cooling from 79.04 to 127.84 (band 2, -14.96 MHz), skew 16.5 and 34.2 us; the
  model's rail flag stays 0 there, and the bench fails on the distance (0.16 units) and the skew. drift_ok 0. With
  the slew gear on (an earlier run of this script, 599.6 s) N = 16 read 37.89 / 45.28 units and 20.42 / 22.81 ps,
  and N = 8 railed both ways.
- ff (399.2 s): N = 16 holds, 32.77 units from a rail warming (49.25 to 32.77, band 28, +18.47 MHz) and 37.45
  cooling (79.25 to 90.55, band 27), skew 23.13 / 30.23 ps. N = 8 loses lock both ways: warming from 49.79 to 1.23
  units (band 2, +19.06 MHz), skew 10.4 us; cooling starts in band 0 where it locks (27.31 units; the search has no
  band below) and stays 27.28 units from a rail (to 76.11) but loses lock, skew 31.1 us: the DCO at those codes
  falls 17.6 % in 1 ms and tracking's ki 0 at N = 8's quarter step does not follow. drift_ok 0. With the slew gear
  on (402.7 s) N = 8 warming railed and cooling held (52.76 ps); with the former drift.py (lock codes at mid-band,
  `run` without the ratio's scaling; 799.7 s) all four had held, N = 8 warming down to 3.42 units.
- ss: no result. The characterisation at -40 C stopped on "dt_p kp 6: edges drift before the pulses" (1.224 /
  1.192 / 1.239 / 1.167 ps, 0.07 ps of spread against 0.05 allowed): model/characterise.py's kp 6 slot at ss -40 C
  starts before the edges have settled from the kp change. Not mended here (model/characterise.py is not this
  block's).

#### bias_gen's operating point and gmin stepping

- One operating point. With bias_gen's loop opened at pref (pref forced, the current into the forcing source
  swept 0 to 1.89 V by .dc, bias_gen alone) the current crosses zero once at each of tt -40 / 27 / 105 C, tt 27 C
  1.71 V, ss -40 / 105 C and ff -40 / 105 C, at the running point (pref 0.718 to 1.100 V); with pref near vdd the
  start-up kick still drives xm2, so there is no zero-current point either. Two further sign changes, each at one
  sweep point (ff -40 C pref 1.250 V, tt 27 C 1.680 V), were non-solutions with core at 84.6 kV: a Newton step
  threw core past the point where the kit's xhigh_po body expression turns negative (about 300 V across r2's
  length), and ngspice's relative tolerance, volts at such a node, passed it. From no nodeset, today's nodeset,
  one relative to vdd and one at the exact solution, bias_gen alone reaches the same pb current to five digits.
- Where it happens: bias_gen alone on 18 operating points (tt / ss / ff, -40 / 27 / 105 C, vdd and 5 % below)
  needs gmin stepping at tt -40 C (1.8 and 1.71 V), tt 27 C 1.71 V and ss 27 C (1.71 and 1.6245 V), none at the
  three corners; without its nodeset at 12 of 18. The nodeset is in volts from ground while pref, drive, nb_c and
  pb follow vdd: one relative to vdd removed it at the low supplies (dco_fixed_codes' tt low-supply feed deck 5.45
  to 1.97 s) but added it at ff -40 C 1.89 V, a corner, so it is not taken. The feed decks' gmin stepping at tt
  -40 C at every .dc point is not bias_gen's: with bias_gen replaced by ideal sources at its operating point it
  stays; it goes with dac_band's bits removed, and with one bit's first inverter (xb0_off, xb0_on) alone it stays;
  with xb0_on's source on pcas instead of the filtered pcas_f it goes (a change to measure in dac_band: the bits'
  low rail). A one-inverter deck with pcas_f behind 2 Mohm does not show it, so the rest of the cause is in the
  filter's node. dco_range at ss and ff today has no gmin stepping in its DAC deck (`signoff sim` dco_range; the
  whole bench 179 / 92 s of CPU, all its rows met), where "Range, duty and gate benches" found it at every point
  (its ring decks, which hold no bias_gen, still start with it at ff), and a feed deck swept 0.75 to
  1.35 V at the ss and ff corners has none; at ss 27 C 1.71 V it has it at every point. dco_fixed_codes fails on a
  non-solution (pb copy over 50 uA, a DAC over 3 mA).
- sense and det are now in bias_gen's nodeset (0.76 V and 0.05 V, the running state): both sit behind xhigh_po
  bodies alone, and the former bias_gen's en-low operating point ran them to -121.6 kV and 1.97e9 V (Start-up).
  Rows on it (`signoff sim`, tt / ss / ff): bias_current 9.99227 / 8.32897 / 12.1867 uA and bias_current_ss_n40C
  9.2514 uA as before; dco_drift 0.537337 / 0.863162 / 0.815089 band steps and dco_supply 0.565025 / 0.785831 /
  0.562268 % per 100 mV (0.538484 / 0.863026 / 0.814934 and 0.564918 / 0.783698 / 0.561805 before: the feed decks'
  gmin stepping now ends at a point 0.1 % away within ngspice's tolerance); startup_dac_settle 0.00222 / 0.0577 /
  0.0137 band steps and startup_bias_ok 0.5925 / 0.6997 / 0.5015 us, all met.

#### r1 and r2 in high_po, with a low-vt reference mirror (D4)

This answers "r1's temperature coefficient as ngspice gives it" above: the reference's coefficient now comes from
resistors whose coefficient ngspice applies. The resistor first, from a scratch deck (one .op a temperature, 10 uA
into each): high_po w 0.35 l 58 reads 57.02 / 58.67 / 61.39 kohm at tt -40 / 27 / 105 C (ratio 1.077), 62.79 /
64.61 / 67.61 at ss and 50.30 / 51.76 / 54.16 at ff, while xhigh_po w 0.69 l 17.1 reads 53.93 / 53.94 / 53.91 kohm
at tt. Figures marked op are scratch decks of bias_gen alone (pb copy into 0.9 V as in bias_gen_tb, schematic);
"iref ratio" is iref at 105 C over iref at -40 C at the corner's supply; "supply" is the pb copy's move from vdd to
5 % under it.

- First attempt (before this subsection, scratch): r1 and r2 in high_po with the standard-vt mirror, xm1 W 2 / 3 /
  4: at ss -40 C 1.71 V iref stopped at 9.27 uA, pref 6 mV over core. Cause: vgs(xm1) near its zero-TC density is
  higher and vsg(xm3) of the standard-vt PMOS is about 1.1 V there. Fix: a low-vt mirror (xm3, xm4, xm5, xsense
  in pfet_01v8_lvt), which lowers vsg(xm3) by about 0.35 V; xm5c, low-vt too, can then no longer take its gate
  from pref, so its gate is a new node pcb, a standard-vt diode (xcbp) at the former mirror's density.
- Second attempt, mirror low-vt at W 320 L 1, xm1 W 2, r1 w 0.35 l 67 (op): headroom mended (pref 0.40 V over
  core at ss -40 C 1.71 V), but the iref ratio read 1.003 at tt while r1's current fell to 0.882. Cause: xm3's
  vsd is its own vsg, which fell from 0.54 V cold to 0.25 V hot at 0.03 uA/um, against xm5's fixed 0.38 V, and a
  low-vt PMOS at L 1 in weak inversion carries a strong drain-induced barrier lowering: the pb copy moved 14 %
  against xm3 over temperature. Fix: a longer mirror at a higher density.
- Third attempt, mirror L 2 W 80 (op): iref ratio 0.895 / 0.900 / 0.895 (tt / ss / ff), but supply 0.61 % per
  100 mV against 0.44 % for the former bias_gen (tt 27 C). Cause (meters in each branch): xm4's vsd follows vdd
  (its drain is drive, a ground-referred node), and xm4's current moved 1.41 % per 100 mV, core 0.23 %. No
  cascode fits there: at ss -40 C 1.71 V drive stands 0.25 V under vdd. Fix: longer devices.
- Fourth attempt, mirror L 4 (op): W 80 with xm1 W 2 gave an iref ratio of 0.873 at tt; W 160 with xm1 W 2 0.881 /
  0.883 / 0.883, xm1 W 1.25 0.910 / 0.912 / 0.913 and xm1 W 1.5 0.898 / 0.900 / 0.900, with xm4 moving 0.80 % per
  100 mV and core 0.13 %. Built and committed with xm1 W 1.5, r1 w 0.35 l 66.9 (10 uA at tt), r2 w 0.35 l 167.6
  (2.5 x r1), xdet 0.45 x xm1 (`signoff sim`, tt / ss / ff): dco_drift 0.622 / 1.114 / 1.001 band steps,
  dco_supply 0.659 / 0.905 / 0.613 % per 100 mV, startup_bias_ok 0.54 / 0.64 / 0.45 us, all met, but dco_supply
  at ss stood under 10 % from its limit.
- A design failure on the first build of it: bias_gen_tb read 7 nA into the pb copy at every corner and bias_ok
  never rose. Cause: xcbn, pcb's current, took its gate from nb, so the output had a second state (no current in
  xcbp, pcb near vdd, xm5c off, nb low) while the core ran. Fix: xcbn on core, a 0.42 um copy of xm1 (about 3 uA),
  so that pcb carries current whenever the core does.
- Fifth attempt, xm4 alone longer, W 320 L 8, xm1 W 1.3 (xm1's current is xm4's, which need not match xm3; its
  density sets vgs(xm1) alone): xm4 moved 0.46 % per 100 mV and core 0.08 % (op), and `signoff sim` read dco_drift
  0.963 / 0.500 / 1.169 band steps and dco_supply 0.577 / 0.799 / 0.562 %, but startup_bias_ok 0.77 / 0.91 / 0.65 us
  and bias_gen_tb's bias_ok 1.04 us after en at ss -40 C, over its 1 us. Cause: xm4's 2560 um2 of gate on pref,
  which the start-up kick and xm2 must slew. With xm4 W 240 L 6 / W 200 L 5 / W 160 L 4 (xm1 W 1.4 / 1.45 / 1.5)
  bias_gen_tb's bias_ok at ss -40 C is 0.87 / 0.80 / 0.74 us and the supply at ss 0.60 / 0.61 / 0.68 % per 100
  mV (op).
- Kept: xm4 W 200 L 5, xm1 W 1.45 (6.7 uA/um, core 0.723 / 0.705 / 0.682 V at tt -40 / 27 / 105 C), xdet W
  0.65; xm3 and xm5 W 160 L 4, xsense W 80 L 4; pref 0.23 V over core at ss -40 C 1.71 V (op). iref ratio 0.896 /
  0.899 / 0.898 (op). xm4 moves 0.72 % per 100 mV, core 0.12 %.
- Rows on the kept design (`signoff sim`, schematic bias_gen and DACs, extracted dco_core; tt / ss / ff):
  dco_drift 0.643 / 1.047 / 0.993 band steps (+6.4 / -7.9 / +13.0 MHz over steps of 9.87 / 7.54 / 13.13 MHz; pb
  10.52 / 9.39 uA cold / hot at tt), dco_supply 0.612 / 0.864 / 0.590 % per 100 mV (0.565 / 0.786 / 0.562 before;
  the bench's pb move 0.18 / 0.25 / 0.14 % per 100 mV against 0.11 / 0.14 / 0.10, xm4's output conductance above),
  n8_drift_band_steps 4.94 / 5.67 / 4.35 (no row). bias_gen_tb: bias_current 9.985 / 8.560 / 11.721 uA,
  bias_current_ss_n40C 9.527 uA, bias_ok 0.65 / 0.76 / 0.55 us after en (0.80 us at ss -40 C), 144.8 / 116.4 /
  182.3 uW, 0.005 / 0.010 / 0.003 uW with en low. startup: startup_dac_settle 0.0022 / 0.046 / 0.011 band steps,
  startup_bias_ok 0.59 / 0.70 / 0.49 us. All met.
- The crossings (`signoff sim benches/crossings.toml bias_gen_tb --corner C --samples 0`): bias_current 9.527 uA
  (ss -40 C 1.71 V), 10.435 uA (ff 105 C 1.71 V; 0.19 uW with en low, the low-vt mirror's leakage), 12.199 uA (ss
  105 C 1.71 V, passives low), 8.369 uA (ff -40 C 1.89 V, passives high), all met. The same runs hold
  bias_current_ss_n40C at -40 C on each crossing's process and passives: 9.527 / 11.624 / 13.345 / 8.369 uA; the
  13.345 uA (ss, passives low, -40 C, 1.71 V) misses 12.5 uA. That point is no corner or crossing of the
  specification (the crossing with slow transistors and low passives is hot); the former bias_gen read 12.381 uA
  there (the same command on it), on an r1 held flat in temperature. Cause: iref's spread is r1's (high_po 277 to
  370 ohm/sq) times vgs(xm1)'s (highest at ss cold), raised by the loop itself (xm1's current is iref's copy, so
  iref follows r1 as about 1 / r1^1.2: 12.10 / 9.99 / 8.56 uA at tt 27 C with r1 at 57.6 / 67.5 / 76.9 kohm, passives low / typical / high, op), with the 4 % by which iref rises from 27 to -40 C; the former
  bias_gen was headroom-limited at ss cold, which flattened it. On the same design ff with high passives at 105 C
  reads 7.36 uA (op), also no corner. Open: a reference centred at about 9.25 uA at tt would hold 7.77 to 12.34
  uA over the corners, the crossings and these two points, at the cost of every DAC code's current.
- Noise (scratch .noise of bias_gen alone, 1 kHz to 1 MHz, tt and ff -40 C): pb, nb and pcas voltage noise are
  within 3 % of the former bias_gen's at every decade (pb 59.2 against 58.1 nV/rtHz at 100 kHz, tt): the output
  mirrors (xm6 to xm10) set them, not the reference core.
- The model bench on the kept design (`signoff sim` model, schematic feed, extracted dco_core; tt / ss / ff):
  feed_flicker_corner 118.7 / 86.0 / 178.3 kHz, feed_white +0.18 / -0.96 / -0.56 dB, dco_noise -101.94 / -101.82 /
  -101.35 dBc/Hz, jitter 2.93 / 2.58 / 4.27 ps, bandwidth 0.93 / 1.34 / 0.68 MHz, loop gain 0.234 / 0.253 / 0.168,
  cold_lock 22.13 / 21.71 / 23.99 us, spur -55.2 / -56.6 / -52.8 dBc, dco_composition 0.006 / 0.186 / -0.116 %, all
  met; ring_flicker_corner (281.8 / 299.2 / 424.8 kHz) and the relock stretch rows (6.73 / 6.31 / 5.77 us) missed,
  as they stand in signoff/pending for the ring and the logic. The same bench at ff on the former bias_gen, in the
  same tree: feed_flicker_corner 176.7 kHz, jitter 4.11 ps, loop gain 0.181, cold_lock 23.99 us, relock 6.59 us,
  ring_flicker_corner 424.9 kHz; the loop gain and jitter move with iref at ff (11.72 against 12.19 uA). CPU 245 /
  240 / 264 s (tt / ss / ff), 281 s for the former at ff.
- Other blocks' benches on the kept design (`signoff sim`, schematic feed, extracted dco_core): dco_range 259.97 /
  251.54 / 263.68 MHz low, 1060.8 / 909.08 / 1236.6 MHz high, overlap 8.65 / 8.09 / 9.31 %, composition 0.18 / 0.27 /
  0.15 % (tt / ss / ff), CPU 91 / 90 / 96 s; dco_headroom at ss / ff 1.163 / 1.214 V at the top code, unit error
  -0.38 / -0.29 %, and at the crossing ss -40 C 1.71 V (benches/crossings.toml) 1.304 V against its 1.31 V with
  the top at 953.1 MHz (1.297 V and 931.5 MHz before: iref there is 9.53 against 9.25 uA), unit error -0.54 %,
  CPU 33 to 37 s. All met; dco_headroom at tt was not run.
- Operating point: bias_gen alone (op, its nodeset) on the 18 points of "bias_gen's operating point and gmin
  stepping" (tt / ss / ff, -40 / 27 / 105 C, vdd and 5 % below) needs gmin stepping at tt -40 C 1.71 V only,
  against five points on the former bias_gen; the feed decks' own gmin stepping (dac_band's bits) was not
  re-measured.
- Cost: gate area of xm3 and xm5 640 um2 each at L 4, xm4 1000 um2, xsense 320, against 320 (xm5 328) and 160
  before, plus xcbp (80 um2): the block's gate area (sum of W x L) 3386 um2 against 1842 before; the resistors 0.35 x 66.9 and 0.35 x 167.6 um of high_po against 0.69 x 17.1 and
  0.69 x 42.75 of xhigh_po. CPU (`signoff sim`, three at a time): dco_fixed_codes 47.0 / 38.8 / 42.9 s (tt / ss /
  ff), startup 16.6 / 17.0 / 19.6 s, bias_gen_tb 2.0 s a corner or crossing (its two runs).
- dco_fixed_codes took its corner ring's start from ring_buffer's START_800, so moving ring_buffer's start (945 to
  952 uA, for ring_buffer's own window) moved this bench's figures: dco_supply at ss 0.864 to 0.769 % per 100 mV,
  dco_drift at ss 1.047 to 1.145 band steps. Cause: on the floorplan's loads 800 MHz at ss lies at about 975 uA of
  ring current, outside both corner runs at 945 or 952 uA -+ 4 %, so the bench read its line beyond its points.
  Fix: the bench has its own start, 975 uA of feed, whose two runs bracket 800 MHz at every corner (ring current
  912.6 to 986.3 uA at ss, 766.5 to 808.8 MHz). `signoff sim` dco_fixed_codes (schematic feed, extracted dco_core,
  tt / ss / ff): dco_drift 0.650 / 1.160 / 1.000 band steps, dco_supply 0.615 / 0.769 / 0.601 % per 100 mV,
  n8_drift_band_steps 4.98 / 5.70 / 4.38; CPU 43.0 / 33.6 / 37.2 s. tests/cases/dco_supply.toml carries these
  supply figures to supply_ramp.

## DCO core

- The first ring (NMOS 2 um, PMOS 8 um) drew only 0.25 mA at 800 MHz, too little for phase noise. The pfet's
  threshold sets frequency against vring, so widths only scale the current; the chains went to 8 and 24 um for
  0.83 mA at 800 MHz.
- With en already high while vring ramps, the ring sits with every p_i equal to n_i near vring/2 and only starts
  near 1.1 V, from the hold devices' asymmetry. The ring is held with en low and released once vring is above
  about 1 V; dco_tb checks start-up from that hold with no initial condition.
- The bench released the ring at vring 0.5 V, where the hold devices were too weak to set the held state, and read
  f_low 356 MHz instead of 329 MHz before vring settled. The bench now boosts the current to 10 ns, releases at
  13 ns and checks the held state just before.
- prop_pulse's dump-node follower slewed at 37 mV/ns with a 5 uA tail, so up pulses came out at 0.11 ps against
  0.55 ps down. A 20 uA tail, a wide load and a 270 fF hold capacitor bring its tracking error under 11 mV.
- +Ip and -Ip differed by 12.5 % at ss, because sources mirrored from pb and sinks from nb with different length
  ratios drift apart with process and temperature. The sinks now mirror 1:1 from a copy of a source unit; the match
  is under 1 % at every corner (dco_tb).

- Lone up and dn pulses differ by about 0.1 fC at every kp (prop_mismatch): +21.8 % at kp 0 at tt, and -17 % to
  +77 % over 20 mismatch samples. The minimum unit switches set the su and sd nodes at sub-uA current, so their
  threshold mismatch times a few fF is comparable to the 0.48 fC of a kp 0 pulse. It needs switches of more area
  without more junction, or a larger unit charge. Not mended yet; the rows stay on signoff/pending.
- dco_tb's prop_match (kp 7, -0.7 % at tt) and prop_mismatch (+3.3 %) disagree, because dco_tb places the dn pulse
  12.5 ns after the up pulse and shares one bias between its cores. A shared bias let the cores kick each other and
  swung kp 0 from -8 % to +28 %, so prop_mismatch gives each core its own.
- prop_pulse redrawn so that no switched node floats (design review D3): each unit's current goes all the time
  through a static kp pair, either to its side's cascode (kp bit on) or to vdump (kp bit off), and the cascode's
  drain through a steering pair to vring or vdump. The first cascode biases left the sink units at 43 mV of vds
  (ncas diode 0.42 / 3 um) and +Ip and -Ip 3 to 15 % apart over corners (schematic operating points at vring
  1.07 V, kp 3); the ncas diode went to L 12 on a source copy at L 2 and the pcas diode to L 6, so the units keep
  0.34 / 0.38 / 0.28 V (sinks) and 0.41 / 0.49 / 0.34 V (sources) at tt / ss / ff, and +Ip against -Ip is
  1.0 / 0.5 / 2.0 % apart, flat within 0.5 % from vring 0.8 to 1.25 V (same operating points).
- With one inverter for each drive, the pfet pair's vring switch turned on only as its gate fell past about
  0.25 V, a stage after the dump switch was off, and the nfet pair's alike: for most of each edge neither switch
  conducted. In the drawn block the internal drives carry about 25 fF, so that lasted about 1 ns, the cascode went
  into triode, and the dn step nearly vanished (extracted, kp 7: 2.62 / 0.27 ps up / dn). Each side now has a
  small input stage and two strong stages (pfet 2.52, nfet 1.26 um) one stage apart, and the dump switch's gate
  leads on both sides: at a pulse's end the dump switch is on before the vring switch is off, and the gap at its
  start only holds the unit current on the common node, which then goes to vring. Aligning the two gates with a
  transmission gate instead (within 20 ps at every corner) left both switches off through the middle of every
  edge and gave 2.69 / 3.53 ps at kp 7 (+31 %, extracted, dco_step_tb at tt), so it was dropped.

- With the cascoded prop_pulse drawn in dco_core, ring_held missed at ss (dco_tb: held_low_min 0.20 V against
  0.3 V), where the previous core gave 0.43 V. The check ran from 11 ns, while the held levels form only once vring
  passes about 0.93 V, which the 1.2 mA boost reaches at 11.0 ns at ss (0.934 V on this core, 0.941 V on the last,
  whose vring carried 125 fF less wiring); half a nanosecond later both cores hold 0.92 V of differential. The
  window sat on that edge, so it now covers the last nanosecond before the release at 13 ns (12 to 12.9 ns).

### Proportional step asymmetry

Figures are extracted unless marked schematic. "Charge deck" is a scratch deck (ngspice's default settings, not
signoff's) that forces vring to 1.07 V with the ring held and integrates the charge that one 1.45 ns pulse at kp 0
puts into vring, on prop_pulse alone (schematic) or on the drawn dco_core.

- prop_mismatch's sample 2 stopped on its dn fit: 11.6 fs of residual against a dn advance of 0.097 ps, while up
  was 0.516 ps. The residual was the usual one (2 to 14 fs over the samples); the dn step itself was a fifth of
  the up step, with a first edge of the wrong sign after the guard. The residual is now judged against the mean of
  the up and dn advances, the scale of the figure it feeds (3.8 % there), and the early ratio takes a response
  whose mean has the right sign. Before the redesign below, `signoff sim --samples 10` at tt then read -38.4 to
  +139.9 % with 10 ps steps (sample 2: +139.9 %, 9 of 10 outside 5 %).
- Cause. The nfet steering pair ran in weak inversion: with the gates at 1.8 V and sources near 1 V, sd sat a
  threshold below the gates, not at vdump (operating point, drawn, tt: sd 0.952 V, vdump 1.0645 V), so sd moved by
  the two switches' threshold difference whenever the current changed switch, and C_sd times that came out of
  the dn step. In sample 2 (prop_mismatch's own decks, probed) sd sat at 0.996 V on the dump switch and 0.958 V
  on the vring switch. The pfet pair runs in triode (su 12.7 mV above vdump). Charge deck, 10 seeds at tt,
  schematic: -27.6 to +24.1 %. Nominally, the drawn core's kp 0 charge was 0.600 / 0.680 fC up / dn (-12.5 %,
  as dco_step_tb's kp 0) where the schematic gives +0.2 %; moving the drives' extracted couplings to ground
  took it to -5.6 %.
- prop_mismatch's 10 ps steps were too coarse for kp 0. Ideal, equal 0.4 uA up and dn pulses into the drawn
  core's vring, with prop_pulse's drives tied off, read +8.3 % at tt with 10 ps steps (up 0.493 / dn 0.454 ps)
  and +2.3 / +1.6 / +0.9 % at tt / ss / ff with 5 ps (scratch runs through the bench's own code). Both runs move
  the ring by the same 16 fs at the pulse's first edge: each pulsed run's time grid differs from its reference
  run's, and the ring's numerical phase error moves with it, with the same sign for up and dn. The bench now steps
  at 5 ps, and its memory runs stop once their dn pulse is read (72 ns against 224 ns) to pay for it. Every
  figure below at 10 ps is marked so; the earlier prop_asymmetry_corners figures (-3.9 / -9.0 / -9.8 %) were at
  10 ps.
- Attempt 1, kept: the dn pair in low-vt nfets (same size, redrawn; DRC, LVS and the layout fault pass in
  `signoff run signoff/dco_core.toml`). prop_mismatch with 5 ps steps (`signoff sim`, nominal): -6.81 / -13.83 /
  +15.26 % at tt / ss / ff (worst of kp 0, 1 and 7, each at kp 0; kp 1 -5.38 / -11.75 / +4.93 %, kp 7 -3.53 /
  -11.32 / +0.11 %). The regular-vt pair, run through the same bench on its own extracted netlist (scratch, the
  corners' headers from signoff): -10.93 / -14.81 / -2.37 % (kp 0 -10.93 / -14.81 / -1.48 %). So the low-vt pair
  is better at tt and ss and worse at ff, where its kp 0 dn step falls (0.490 against 0.579 ps). 10 samples at
  tt (5 ps): -20.00 to -1.61 % (7 outside 5 %), up 0.452 to 0.532 ps, dn 0.497 to 0.575 ps. With 10 ps steps it
  read -3.54 / -9.49 / +5.81 % and samples -13.66 to +4.79 %, where the regular-vt pair read -38.4 to +139.9 %.
  dco_step_tb (`signoff sim`, with the held-state start below) at tt / ss / ff: prop_step +4.1 / +8.5 / -12.4 %,
  prop_match +2.1 / +2.5 / +0.9 %, kp 0 up / dn 0.500 / 0.512, 0.500 / 0.555 and 0.452 / 0.365 ps. It is only
  part of the cure: even a low-vt nfet with its source near 1 V stays out of triode at ss (dco_step_tb's deck,
  probed: sd 0.968 V at kp 0 and 0.859 V at kp 7 against vdump 1.101 V).
- Attempt 2, schematic only (charge deck): the dn pair as pfets on a copy of the up drive chain, so that both
  common nodes are in triode: -3.9 / -12.0 / -14.6 % at tt / ss / ff, 10 seeds at tt -15.4 to +6.5 %. Two causes,
  each measured: the vdump follower sits 5.3 to 5.9 mV below vring (the load pair at 1.08 against 0.74 V of vsd),
  and each common node moves by that when it changes switch, taking C times it from up and adding it to dn; and
  with both pairs of one polarity the gate kicks at the pulse's end, where the dump switch turns on first, no
  longer cancel (with an ideal vdump: +0.4 / -6.8 / -11.1 %).
- Attempt 3, schematic only: both pairs in pfets, each side's drive nested so that both edges break before they
  make (dump gate from a fast-rise, slow-fall stage, vring gate through a slow-rise, fast-fall stage; gaps 114 /
  151 / 90 ps at the start and 62 / 86 / 46 ps at the end, tt / ss / ff, with 20 fF on each drive), and the
  follower's output load at W 9.2 against 8 (offset +2.5 / +3.8 / +1.4 mV). Charge deck: -0.2 / -0.1 / -0.6 % at
  kp 0 and -1.4 / -0.9 / -1.6 % at kp 7; 10 seeds at tt -6.1 to +6.7 % (the units' own mismatch, up to 6.4 % in
  idle current, and the follower's offset, -4.9 to +7.4 mV). In prop_mismatch on the schematic core at ss (a
  scratch copy with a second calibration step) it read +11.7 / +5.5 / +6.0 % at kp 0 / 1 / 7, against +5.2 / +2.9 /
  0.0 % for the kept schematic (both with 10 ps steps), so it was not drawn. With both pairs in pfets the charges
  held over a pulse take one sign for up and dn (below); vring's 5 mV of ripple at 1.6 GHz, which a common node in
  triode follows, is a second suspect, not measured.
- At kp 0 one source unit meets one sink unit, and their idle currents differ by up to 6.4 % over 10 seeds
  (schematic), so prop_asymmetry needs units of more area as well as a steering pair that ties its node.
- The charge deck and prop_mismatch disagree by several points (the low-vt pair: charge deck -4.9 % at tt and
  +10.0 % at ff on the drawn core, where the bench read +1.2 % and +1.4 % at kp 0 with 10 ps steps). The ring
  integrates vring's voltage, so a charge that a switch or a drive coupling takes from vring at a pulse's start and
  returns at its end moves the phase as a net charge held for the pulse's width would, while the charge deck sees
  none of it. With both pairs of one polarity (attempts 2 and 3) such terms take one sign for up and dn and read as
  asymmetry; with a pfet and an nfet pair they take opposite signs. A figure for prop_pulse is read in the ring.
- dco_step_tb at ss gave no value on the redrawn core: the kp 7 core's operating point settled, with its ring
  held, on a second solution (p0 0.76 V, n0 0.28 V), so its ring started about half a period late and ran 0.05 %
  slow. Each core's operating point now starts from the held state (.nodeset p0 low, n0 at vring), and a core
  whose ring starts in the other sense is read on its falling crossings.
- CPU (`signoff sim`): prop_mismatch with 10 ps steps 253 / 240 / 236 s at tt / ss / ff and 18 to 30 s a
  sample; with 5 ps steps and the old memory runs 412 / 406 / 394 s; with the shorter memory runs 335 s at tt
  (beside the samples' runs), 213 s at ff (the same bench outside signoff) and 40 to 47 s a sample.
  dco_step_tb 137 / 119 / 146 s.

### Ring flicker

The row ring_flicker_corner (each device's flicker through its own ISF-weighted mean) read 280.5 / 299.2 /
425.3 kHz (tt / ss / ff, model bench, CI run) against 200. Each device's part below is 8 (mean of gamma sqrt K)^2
over the white sum, from a ring noise run outside the benches: the model bench's own ring, kick and .noise decks on
the drawn core's extracted netlist, at the current that gives 800 MHz, with each device printed. An in-place run
resizes the ring's devices in that extracted netlist and keeps its wiring. On the drawn core as it is the run gives
434.5 / 289.7 / 314.6 kHz (ff / ss / tt) against the model bench's 425.3 / 299.2 / 280.5.

| device (drawn core, ff) | part, kHz | share of the white | K over its own white | conducts |
|---|---|---|---|---|
| xp1, chain pfet 24/0.15 | 173.9 | 65 % | 1.35 MHz | p1's rise, ISF +0.003 to +0.0045 rad/fC |
| xln1, latch nfet 2/0.15 | 157.9 | 9 % | 6.0 MHz | the start of p1's rise, with n1 still high |
| xn1, chain nfet 8/0.15 | 99.1 | 9 % | 4.5 MHz | p1's fall, ISF -0.001 to -0.0024 rad/fC |
| xlp1, latch pfet 12/0.15 | 3.6 | 17 % | 0.18 MHz | the end of p1's rise |

At ss the same run gives xn1 176.0, xp1 91.9 and xln1 21.4 kHz, at tt xn1 144.5, xp1 113.2 and xln1 54.6 kHz.

- The latch nfet fights each rise. p1 starts to rise once p0 has fallen through a fast nfet, but n1 falls only once
  n0 has risen through a slow pfet, so for the first part of p1's rise xln1 has n1 at full gate drive (1.07 to
  1.16 V at ff), at the highest current density in the ring, where p1's ISF is large. The fight also slows the early
  rise and so raises the ISF there: with the latch nfets all but removed (0.42/0.5, in place) xp1's part fell from
  174 to 47 kHz and the corner to 224 kHz at ff.
- A device's flicker K goes as Id^2 / W at one length (nfet_01v8_lvt at 300 uA, ff: 6.3e-16 A^2 at 2 um, 1.5e-16 at
  8 um) and falls only weakly with length in the kit's models: at equal current 16/0.3 gives 0.59 times the K of
  8/0.15, not a quarter, and pfet_01v8_lvt 12/0.35 0.69 times that of pfet_01v8 24/0.15 (single-device .noise at ff,
  |vds| 0.5 V). Twice the minimum length buys little here at four times the gate area; the current density and the
  part of the cycle in which a device conducts set each part. In place at ff: chain and latch pfets as
  pfet_01v8_lvt at L 0.35 ran 800 MHz at 857 uA and vring 1.016 V (against 920 uA and 1.099 V) with L(1 MHz) 2.8 dB
  lower, but the corner rose to 597 kHz, the white falling with the flicker; chain nfets at 8/0.25 and 12/0.3
  (latch nfets removed) gave 365 and 246 kHz against 224 at 8/0.15; chain pfets of 36 um gave 529 kHz at 1040 uA.
- The chain nfet's part goes with its current density in the fall: with the latch nfets removed, 8, 12 and 16 um
  gave 173, 77 and 13 kHz of xn1 at ff (in place; corners 224, 133 and 89 kHz, 851, 903 and 963 uA at 800 MHz).
- The stronger the latch nfet, the larger xp1's and xln1's parts (ff, in place, chain nfets 12 um: latch nfets
  2/0.3 gave 356 kHz, 1/0.3 200.4 kHz; on attempt 2's drawn core, chain nfets 16 um: 1/0.15 gave 282 kHz, and 1/0.3
  156 in place on the core before). But the latch nfets also hold the stages' duty cycles: see attempt 1.

Attempts (each drawn, DRC and LVS clean through `signoff run signoff/dco_core.toml --only drawn`; the model bench is
`signoff sim` model on the drawn core, the rest of the loop as schematics):

1. Latches of pfets alone, chain nfets (and stage 0's enables) 12 um. In place: 133.1 / 132.5 / 162.7 kHz
   (ff / tt / ss), 903 / 906 / 926 uA at 800 MHz, vring 1.070 / 1.062 / 1.062 V. Drawn, the model bench at ff stopped
   in dt_p ("kp 3: the step does not settle as one pole", shifts -1.45 to -1.68 and back to -1.57 ps; kp 1 up 0.95,
   dn 1.25 ps), so it gave no figure. Cause, measured with one kp 7 pulse pair on the drawn core at ff against an
   unpulsed core: vring returns to the reference's within 10 ns (within 5 uV), but the phase against the reference
   relaxes from +0.64 to +0.30 ps over 55 ns, where the drawn core before holds +0.31 ps within 0.04 ps. The slow
   state is the split of the cycle among the stages: each ring node's mean level over 10 ns (its duty) differs from
   the reference's by up to 89 uV 6 to 16 ns after the pulses and still by 58 uV 40 ns later, alternating in sign from
   stage to stage, against 14 and 3 uV on the drawn core before; the outputs' p-against-n skew stays within
   0.02 ps between the pulses. Without latch nfets the stages' duties are held only weakly, and a pulse moves the
   frequency for tens of nanoseconds.
2. Latch nfets 1/0.3, chain nfets 16 um. In place at ff: 155.9 kHz, 969 uA, vring 1.071 V, L(1 MHz) -106.9 dBc/Hz,
   and dt_p settled at kp 1, 3 and 7. Drawn: the model bench at ss met the corner at 123.6 kHz with L(1 MHz)
   -106.1 dBc/Hz and every dt_p, but 800 MHz took band 57 of 63 and relock_stretch read 5.23 us against 5; at ff it
   stopped in dt_p ("kp 2: edges drift before the pulses", -1.645, -1.706, -1.769 ps; kp 3 up 2.48, dn 1.97 ps), the
   cause of attempt 1 with a latch nfet too weak to hold the duties. The drawn ring needed about 1000 uA for 800 MHz
   at ff and 1020 uA at ss, 7 to 9 % more than before, from the wider chain nfets.
3. Latches of pfets alone at 18 um (three quarters of the chain pfet), chain nfets 12 um, so that the stronger latch
   pfets hold the duties. In place: 153.0 / 133.2 / 128.0 kHz (ff / tt / ss), 952 / 972 / 1023 uA, and dt_p at all
   eight kps at ff (kp 0 up 0.48, dn 0.56 ps). Drawn, the ring took about 915 uA for 800 MHz at ff (as before), but
   the model bench at ff stopped in dt_p ("kp 2: the step does not settle as one pole", -0.875 to -1.099 and back to
   -0.969 ps; kp 3 up 1.72, dn 2.32 ps): attempt 1's cause again.

One kp 7 pulse pair on each drawn core at ff, as in attempt 1's cause: from 12 to 64 ns after the pulses the phase
against the unpulsed core moved by +0.03 ps on the core before, by -0.32 ps on attempt 1, by -0.36 ps on attempt 2
(still speeding up at the end) and by -0.20 ps on attempt 3, against dt_p steps of 0.5 to 4 ps.

No attempt kept dt_p at ff, so the model bench gave no figure there and its rows (jitter, lock, noise) were lost;
the ring stays as drawn before. The in-place runs did not foresee the drawn core's dt_p: their wiring is the old
core's. The trade found: the latch nfet that holds the stages' duties fights every rise and, with the slower rise it
makes, sets over half the corner at ff. A faster rise did not remove the fight: chain pfets of 36 um (in place,
ff) gave 529 kHz at 1040 uA, xn1's part rising to 273 kHz against 99 and xln1's staying at 141. Runs:
build/ring_explore (not committed), about 90 CPU-minutes in all with the five model bench runs.

## Level restorer and output buffer

- A DCVSL restorer was rejected before simulation: nfet_01v8_lvt carries only 0.24 uA/um at 0.5 V of gate drive
  (tables/gmid), so it cannot overpower a PMOS load at the bottom of the ring's swing. The restorer AC-couples each
  phase onto an inverter held at its own trip point by a replica.
- The first out_buf gave 47.3 % duty. ck carried about 8 fF more than ckb, and the pull-down path was 20 ps faster
  than the pull-up path. Dummy loads on ckb and a narrower last PMOS in the pull-down path give 49.9 % (out_buf_tb).
- ck_rise_ps came out at -1195 ps at ff, because crossings were counted by index from an operating point with both
  outputs high. The 10 % crossing is now taken after a fixed time.

### The gate's first high phase at ss -40 C (a design failure, mended)

- What failed. At ss, -40 C, 1.71 V, with out_buf's flops, latch and or3 simulated as the kit's extracted layouts,
  the first high phase of clk_out after every opening of the gate read 37.81 % of a period (limit 40 %), whatever
  gate_en's phase; at ss 105 C it read 42.51 % (gate bench, `signoff sim`).
- Why the benches passed. The gate bench ran at the three listed corners only, and took the kit cells from the
  kit's plain netlists, which carry no junction areas or wire capacitance: on them the same deck read 48.62 % at ss
  -40 C, and the last CI run 49.74 % at ss 105 C. out_buf_tb drives out_buf from bench sources.
- The bench that shows it. signoff/pundex.toml lists sky130_fd_sc_hd__dfrtp_1, dlrtn_1 and or3_1 with
  `parasitics = "c"`, the gate and ring_buffer benches hold them, and the row gate_phase_ss_n40C reads the gate
  bench at the slow corner at -40 C. On the latch as it was: gate_phase 49.28 / 42.51 / 49.33 % (tt / ss / ff),
  gate_phase_ss_n40C 37.81 %, duty 49.42 / 50.03 / 49.49 % and 47.78 to 51.12 % over the 20 samples at tt.
- Cause, from a probe of the gate bench's toggle deck at ss -40 C (ck 1252 ps, high 588 ps on average). The second
  synchroniser flop rises 551 ps after ck rises; dlrtn_1 opens when ck falls, and its output follows 746 ps after
  that fall, against a 664 ps low phase: its two clock inverters take 228 ps, its stacked high-vt pull-up of the
  inner node 251 ps, its inner inverter 126 ps and its output 142 ps. open rises 78 ps after the next ck rise, so
  nand(ck, open) lets pgate fall 241 ps after that rise and clk_out rises 367 ps after it, against 157 and 236 ps in
  steady running: the first high phase loses 131 ps. The gate bench stands 8 fF for the divider on ck. The kit's
  dlrtn_4, dlrtp_4 and dlxtn_4 have dlrtn_1's input, clock and inner devices, with a larger output only (the kit's
  netlists), so no kit latch is faster where it matters.
- First attempt (dropped): a pass gate from sync2 into lm on ck and ckb, lmb = nand(lm, rst_n), an inverter to
  open and a clocked keeper from lmb. open rose 247 ps after ck fell at ss -40 C, gate_phase_ss_n40C 48.54 %, the
  gate and duty rows met at every corner and the loop bench at tt and ss. At ff the loop bench stopped: the
  transistor run's first probe found no operating point (gmin and source stepping failed, the last trouble at a
  device of the second flop, `signoff sim` loop). The pass gate joined the flop's output to the latch's storage
  node; with an input that drives gates only (the kit's latch has an inverter there), the same deck found its
  operating point (the second attempt's latch in a scratch copy of the probe's deck, run to 0.2 ns), and the pass
  gate's copy failed it again there.
- The mend (second attempt, kept). The gate latch is out_buf's own, on ck and ckb directly, with no clock
  inverters: a clocked inverter (1 um devices, ckb's nfet and ck's pfet next to the output) from sync2 into lmn,
  an inverter to open (1 / 2 um), a pfet that sets lmn in reset, and a minimum clocked keeper from open that drives
  lmn only while ck is high and is cut in reset. sync2 drives gates only. It is still a latch open while ck is
  low, cleared by rst_n with the flops. In the probe at ss -40 C open rises 179 ps after ck falls (low phase 664
  ps) and falls 312 ps after it (sync2 falls 56 ps after ck falls); clk_out's first rise after an opening comes as
  in steady running.
- Loads. out_buf's charge a cycle from ideal ck and ckb edges, gate open, extracted kit cells (scratch deck): at ss
  -40 C ck 10.80 to 10.01 fF and ckb 8.37 to 9.79 fF, at tt 11.44 to 10.57 fF and 8.97 to 10.44 fF. The dummy on
  ckb now twins the two flops' clock pins only, since the latch loads ck and ckb alike. The loop bench's own measure
  (plain kit cells): ck 9.58 to 9.37 fF and ckb 9.47 to 10.99 fF at tt, 9.42 to 9.20 and 9.46 to 11.02 fF at ss,
  9.62 to 9.44 and 9.41 to 10.96 fF at ff.
- Checks on the mend (`signoff sim`): gate_phase 49.48 / 49.61 / 49.47 %, gate_phase_ss_n40C 48.62 %; duty 49.65 /
  49.67 / 49.63 % and 47.98 to 51.29 % over the 20 samples at tt; out_buf_tb at tt duty 50.04 % (49.88 on the kit's
  latch), rise 93.7 ps, power 1.274 mW (1.295), shortest phase 49.91 % (49.88), quiet_ok and empty_ok at every
  corner; at the crossings A to D (benches/crossings.toml) duty 49.47 / 50.34 / 50.21 / 50.09 % (49.25 / 50.19 /
  50.03 / 49.95), quiet and empties met.
- The loop bench (`signoff sim` loop on this tree) moved with ckb's load, its other blocks unchanged: model_match
  9.48 / 11.45 / 18.46 % (18.34 / 12.12 / 26.56 in the last CI run), lock_skew 29.6 / 33.0 / 20.7 ps (27.4 / 34.4 /
  21.6), spur -52.9 / -51.6 / -44.2 dBc (-53.4 / -51.5 / -43.0), power 5.04 mW at tt, the settling run's start error
  324.0 / 347.7 / 299.9 ps (399.6 / 337.3 / 316.1) and its held skew 5.77 / 4.30 / 9.84 ps (6.79 / 4.41 / 8.39).
  model_match at ff is met now and off signoff/pending; the model and the transistor run both start at 19.9 ps at
  the third edge, and the transistor run now falls ahead of the model (9.1, 4.4, -0.5 ps against 14.2, 8.5, 2.9),
  where before it held a cycle and followed late. A step of 1.5 fF in one clock's load moved the figure by 8
  points; why it is so sensitive is not measured. lock_sign_corners is still missed at ff: vring's last dn step
  reads -0.048 mV against a quiet -0.080 mV (signoff/pending).
- This release's CI run (`.ci/run` on a fresh clone of the mend, afe0f43): exit 0, 78 of 88 items passed and the 10
  that failed all on signoff/pending; every figure above as `signoff sim` printed it, and restore_tb, which loads
  the restorer with out_buf, 49.88 % (49.92 in the last CI run). CPU of the test command 137.0 CPU-minutes (29.2
  minutes of wall time) against 158.9 on the last release's, with the gate bench's run at ss -40 C added.
- Not done. out_buf_tb is a deck, and signoff takes a deck's extracted kit cells only where the deck instantiates
  them itself, so it keeps the plain netlists; div_prog's kit cells, and out_buf's in the model and loop benches'
  measure of its load, are plain too (both on signoff/pending).

## Divider

- The TSPC flop's output node dipped to 1.07 V at every ck rise while fb was low, moving fb by 30 mV, because the
  precharged node fell too late. Its NMOS went from 1 to 1.5 um; the dip is now to 1.21 V.
- The Johnson ring does not correct itself, so raising N while it runs can lock it into a wrong ratio until the next
  reset. Lowering N is safe, and the logic must raise N only in reset.
- The /4 for ck_sd was cleared with the rest of the divider, so the loss-of-reference watchdog had no clock while the
  logic held the divider (bias wait, align, no reference at en). It takes no reset now (Logic, Loss of reference
  before the loop runs).

## Detector

- Kit dfrtp_1 flops put the detector's offset at 26 ps in one mismatch sample, their clock-to-Q delays being
  22.5 ps apart. The detector now uses its own six-NAND edge flop with D tied high and a two-gate clock-to-Q path;
  the flop-to-flop difference is about 1 ps sigma over 8 samples.
- Over 20 fixed-seed mismatch samples (bbpd_mismatch) the offset's 3 sigma was 5.8 ps against the plan's 2 ps, and
  the 1 um arbiter carried about half of the variance. Three attempts are recorded. Weakening the second node's
  keepers (L 0.5 and 1 um) made it worse, 6.3 ps, and was reverted. A 2 um arbiter with a 6 um q PMOS gave 3.6 ps, and
  a 4 um arbiter with an 8 um q PMOS 3.2 ps. The larger arbiter then made up and dn 2.03 ns wide at ss, so the
  pulse inverters went to 2 um (1.96 ns). The kept block gives 3.39 ps (mean -0.18, sigma 1.07 ps); the flops'
  clock-to-q mismatch, about 0.9 ps sigma, now dominates, and the next step is the flop's clock-path devices at
  three to four times their area or an offset trim. The row stays on signoff/pending with that figure.
- The first own flop made up and dn 1.8 ns wide, because a minimum clear PMOS took 500 ps to lift its node. The
  clear PMOS went to 1.5 um and the delay chain to L 0.68 um, for 1.41 ns at tt.

### Offset in the analog top

- In the whole analog top the detector decided at +3.0 to +8.4 ps of skew at its pins (loop bench's transistor
  runs), +8.98 ps at tt on the floorplan's loads (`signoff sim` loop at tt, schematic, before the fix below),
  against 0.0 ps alone. Cause: unequal drivers. In the loop bench ref came from a bench buffer (two inverters,
  1 um nfet) and fb from div_prog's last flop (div_dff at wo=2, 2 um nfet and 4 um pfet), each into 11.4 fF of
  wire and the detector's input; ref rose in 73 ps (20 to 80 %) against fb's 45. The edge flop's clock nfet sits
  on top of a stack of three, so the flop switches late in the edge, and the slower input is seen later. Scratch
  decks of bbpd with one thing changed (schematic, tt; bisection of the pin skew in 0.125 ps steps): bench buffer
  on ref and div_dff on fb +9.06 ps (ss +11.06, ff +7.56); bench buffers on both +0.06; div_dff on both +0.06;
  the first pair without the wires +2.31.
- Matched input stages inside bbpd (two inverters on each input, 1 / 2.8 um then 2 / 4 um) were tried first and
  gave +10.81 ps with the same drivers: an inverter's delay grows with its input's edge time as the flop's does, so
  identical stages carry the difference on. Not kept.
- Fix: ref enters the analog top through ref_stage, a copy of div_dff's output path at wo=2 (qb's 1.5 um pull-up
  and two 1 um nfets in series, then the 4 / 2 um driver), which drives ref's wire to the detector as fb's stage
  drives fb's. Same scratch decks: -0.06 ps at tt, ss and ff; from a sharp kit inv_2 to a bench buffer into 40 fF
  ahead of the stage -0.06 to +0.31 ps (a plain 0.5 / 1.5 um inverter ahead of the driver: +0.06 and +0.56 ps).
  The stage delays ref by about 56 ps at tt (r4_timing's pin skews), a static phase between the IP's ref pin and
  the detector that the loop takes up; every skew of the loop benches is read at the detector's pins.
- The detector benches now carry the top's loads: up and dn prop_pulse's 2 fF of gates, the drawn dco_core's own
  nets (14.5 and 13.7 fF) and the top's 9.1 fF wire; dec the synchroniser's 5 fF and the top's 11.4 fF; ref and fb
  the top's 11.4 fF each. bbpd_tb at tt (`signoff sim`, schematic): offset +0.03 ps as before, no wrong decision,
  up / dn 1.433 / 1.435 ns wide (1.444 / 1.445 before), later edge to dec 0.78 ns against 0.58, from dec's wire.
  bbpd_mismatch at tt (20 samples): with the kit inverters on unloaded inputs as before, 3 sigma 3.39 ps (sigma
  1.07); with the wires on the kit inverters' inputs 5.62 ps (sigma 1.79), the up, dn and dec loads moving nothing:
  the kit drivers' own mismatch of edge rate is then read as offset. Each input is now driven as in the top, by a
  copy of ref_stage (the devices of fb's last stage), into the wire: 2.58 ps (mean +0.12, sigma 0.82 ps), still
  above the 2 ps. r4_timing at tt with ref through ref_stage and the top's loads on ref, fb, up, dn and dec (read
  from the analog top's netlist): decision to clk_div and back 9.50 and 10.33 ns at N = 16, 9.49 and 10.32 ns at
  N = 8, against 9.62 and 10.18, 9.61 and 10.19 (ss 9.35 and 10.44, 9.35 and 10.45; ff 9.59 and 10.26 at
  both). bbpd_tb at ss: up / dn 1.95 ns, later edge to dec 1.09 ns with dec's wire, over the plan's 1 ns.
- detector_top guards the stage: the detector's offset with ref through ref_stage and fb from div_dff at wo=2,
  each into the top's wire (read from the analog top's netlist), by bisection of the pin skew after a reset, one
  decision a run, in 0.125 ps steps. It reads +0.19 / +0.06 / +0.31 ps (tt / ss / ff, `signoff sim`, schematic,
  about 21 s of CPU a corner), and +8.44 ps at tt with ref_stage replaced by the loop bench's old reference
  buffer (scratch copy of its deck); the row holds it within the detector's 2 ps.

## Logic in the loop

- d_cosim returned the 128-bit output scrambled, because Icarus' shim holds each port in one 32-bit word. The
  wrapper leaves through four 32-bit ports in a row.
- A word published to the ck_sd domain every clk_div cycle was torn or lost at N = 8, where a clk_div period is two
  ck_sd periods and the capture takes up to three edges. The integrator publishes at most every second cycle.

## Bench pitfalls

- ngspice reads `*` as a comment only at the start of a line, so the reason for a size sits on the line above the
  device or after `$`.
- A `.meas` that finds nothing voids a signoff run, so frequency sweeps that may fail count edges from vectors.
  Vectors made with `let` vanish at the next `tran`; loop state is kept in `set` variables, and `>` inside `let` is
  a redirect (write `gt`).

## Closing the loop

Timing decided the scheme. 20 ns of the whole analog top with the logic in d_cosim took 59 s of CPU at tt
(2058 time points, four iterations each, 78 % of it in device evaluation), so 200 ns take about 10 minutes and a
4 us lock run about 3 hours, well past the 20 minutes that allow one run. The loop bench therefore runs the plan's
two runs: a settling run with the ring and dividers replaced by stand-ins fitted at the corner, and ten reference
cycles with every block on transistors, started in lock. The blocks went into the loop in three steps rather
than one at a time, because each whole-transistor step costs so much: every block as a stand-in; then bias, both
DACs, prop_pulse with the decap, and the detector on transistors (the settling run); then everything on
transistors (the ten-cycle run). The failures met on the way:

- The first all-behavioural loop deck would not find an operating point: the behavioural DACs had no compliance and
  vring rose to 32 V with the ring held. Folding them back within 0.2 V of the supply fixed it; those bring-up
  stand-ins are gone, since both loop runs keep the DACs on transistors.
- With trap, one behavioural run stalled for 12 minutes where its neighbours took 2 s: the stand-ins' phase node
  and steep output functions stalled the step control. Decks with stand-ins integrate with gear.
- The first behavioural divider (XSPICE d_fdiv) ignored rst_n, so fb rose before the reset release and the first
  comparison was made against a stale edge. The stand-in dividers now derive fb, clk_div and ck_sd from the ring's
  phase, and the bench takes the first fb edge after the release.
- The stand-in ring's phase node (1 F) had a 1 Tohm leak, and the operating point took 200 s of gmin and source
  stepping before a transient operating point. A 1 Mohm leak, whose current is under 1e-11 of the phase current,
  brings the operating point back to a fraction of a second.
- The settling deck ran at 0.35 s a simulated ns, because the stand-ins' sharp 800 MHz edges forced small steps
  that nothing in that run needs. The stand-in ring now holds its phases at mid-swing and the bench reads frequency
  and spectrum straight from the phase node, which takes the deck to a few seconds per 70 ns.
- The first settling run never locked: its DCO ran 5 MHz fast from the start. Two causes: the codes had been found
  with static thermometer inputs, sd low, the detector in reset and kp 0, while the lock runs with the modulator
  toggling and the detector live, which moves the frequency by several units; and the preset reaches tcode only
  about 65 ns after the release, so the first reference edges met a DCO still at mid-code. The codes are now found
  on the same deck as the lock, with the logic frozen at the trial word (a word with a fraction, so the modulator
  toggles), and the reference starts only after 130 ns. The run stops there, predicts fb's next edge from its last
  two, moves the reference source to it and resumes.
- fb's first edge arrives 20 ns before any reference edge, so the detector's first decision is always "fb first".
  The transistor run judges the signs from the second comparison on.
- At ss the frequency against the integral word came out far from linear (0.19 MHz a unit between two words,
  0.78 between the next two) with vring flat. The stand-in's phase node had started at 1.7e9 cycles: the operating
  point fell back to a pseudo-transient that integrated the phase, and readings at that size sit at the limit of
  the solver's tolerance and of the printed digits. The stand-in now pins the phase to 0 with an .ic; the same deck
  then reads 782.48 MHz within 0.01 MHz from 160 ns to 500 ns. The spur read -15 dBc at tt for the same reason
  before the fix.
- At ss the characterisation deck's operating point failed gmin and source stepping and took 6 minutes; an .ic on
  vring at the fitted 800 MHz value brings it to 26 s.
- After the preset step from mid-code the DAC takes until about 150 ns to settle at ss (nbias recovers from the
  switched units). The reference now starts after 150 ns, the frequency is read from 150 to 210 ns, and the band
  search takes the band whose mid-code lies nearest 800 MHz, so the step from mid-code stays under about 8 units.
- The transistor run's detector made the same decision for all ten cycles at tt, so dec never changed and the
  decision timing had nothing to measure. The timing is now taken from each cycle's decision instant, the start of
  its up or dn pulse, which is also when dec changes if it does.
- The ten-cycle transistor run started 0.5 to 1.7 MHz off the frequency that the settling deck's codes predicted.
  The main cause was not the stand-in's table but the start of both decks: the code lines come from dac_bridge
  outputs, which sit at 0 V at the operating point (an .ic cannot move a node that a bridge drives), so both DACs
  started from no units and their bias nodes took about 60 ns to recover from the step. The codes were read inside
  that recovery and came out 9 MHz high at tt. Each line that must start high now has a series source that holds it
  at the operating point and ramps out over the bridge's first 80 ps edge, and the logic wrapper shows the preset
  word on the code lines from time 0 (its own first-order modulator on ck_sd) until the integrator has loaded it.
  The codes deck then settles within 0.3 MHz by 15 ns.
- The transistor run also corrects its own word. It reads its ck period twice before the reference starts (14 to
  30 ns on the preset codes, 50 to 62 ns on the first correction), writes the word for 800 MHz from the settling
  deck's unit gain to a file at a `stop`, and the d_cosim wrapper reads it at the next ck_sd edge and loads it into
  the integrator before the reference starts on fb's predicted edge at about 78 ns. The first reading is taken while
  vring still recovers from the ring's start, so a second reading takes out what that left.
- The word is kept to quarter units. A first-order modulator at fdco/4 moves the DCO phase by up to one unit over a
  ck_sd period, 5 ps at 0.8 MHz a unit, so an arbitrary fraction gives the skew a wander of several ps from cycle to
  cycle that a model started with another modulator phase cannot follow. With N = 16 a quarter-unit fraction repeats
  its pattern every reference cycle, and the run uses ki 0 so that the fraction stays there.
- ngspice drops trtol to 1 wherever XSPICE devices are present, which halved the step of every loop deck;
  `.options xtrtol=7` restores the standard value (settling deck 138 s against 84 s for 230 ns). `.options bypass=1`
  skips the static DAC units and controls and saves another third.
- The ring fit with the real div_prog and out_buf on ck took 300 s of CPU at tt, nearly all in the divider. The fit
  now loads ck and ckb with the two blocks' input capacitance, measured at the corner from the extra charge that
  their clock drivers draw against an idle driver (9.6 fF for div_prog, 9.6 and 9.5 fF for out_buf at tt), and
  fits the ring in two stepped-current runs (three coarse currents, then the target and +-3 %) of 11 s together; the
  frequency at a current agrees with the fit on the real loads within 0.1 %.
- The first divider stand-in read its delays from no deck and ignored n0..n4. Its delays (fb after its ck edge,
  clk_div and ck_sd after fb, in ck periods) now come from a short div_prog deck at the corner, which also gives
  the clock loads above, and its ratio from n0..n4.
- out_buf in the settling run was a 1 Mohm and an ideal VCVS. It is now its measured input load on ck and ckb, with
  clk_out and gate_on held low by a minimum NMOS each so that the 250 fF on clk_out has a DC path.
- A `stop when` logs "simulation interrupted", which the shared runner takes for a failure. The loop bench's runner
  accepts exactly one such line for each stop its deck sets, and nothing else.
- Icarus rejects `$value$plusargs` into an array element and then runs the wrapper with its outputs unknown; the
  dac_bridges put the code lines at mid-supply and the DCO ran at 838 MHz. The wrapper reads scalars, and the
  bench fails on any ERROR line in the log.
- Plusarg values that start with a letter are taken for a parameter by the deck parser ("Undefined parameter"), so
  the correction file has a fixed name in the wrapper and only numbers pass through sim_args.
- The settling run's first reference edge came 543 ps after fb's instead of 400 ps, and the run had not settled by
  2.6 us: its skew overshot to +200 ps and stayed there. The alignment took fb's period from its last two edges,
  and the stand-in's first fb edge comes at 0.1 ns as its phase leaves 0; the bench also assumed 50 ps through the
  reference's bench buffer, which is 71 ps at tt. The period now comes from the stand-in's phase over 15 ns, and a
  copy of the reference buffer, pulsed at 10 ns into the detector's input load, gives the buffer's delay at the
  stop. With ki 1 the integral builds up over the long slew and unwinds at 2 LSB a cycle: the model puts the
  settling within 100 ps at 154 cycles from 540 ps but 35 cycles from 300 ps. The run now starts 320 ps out, above
  the 250 ps that lock_start asks, and lasts 1.5 us.
- The transistor run's first attempt started 89 ps out instead of 10 ps, for the same buffer delay; it now uses
  the same measured delay.
- After the second correction a frequency error of 0.4 MHz was left at tt, from the DACs' slow recovery after each
  code step, and the skew walked from -21 ps to -81 ps without crossing zero, so the model comparison had nothing to
  compare. The run now takes the sign of its phase step from the ck period read at the alignment stop, fb late when
  the DCO runs fast, so that the residual walk carries the skew through zero, and the comparison starts at the
  second reference edge, the first decision being on fb's edge held since the release.
- At ss the first frequency window (16 ck periods from 11 ns) had not ended by its stop at 31.6 ns and the measure
  failed; the windows now end 22 ns after they start.
- The settling run's single correction was read while vring still recovered from the start, and moved the word the
  wrong way (801.1 MHz at tt). It corrects twice, on 20 and 40 ns windows of the stand-in's own frequency, with
  quarter-unit words, and aligns the reference at 102 ns.
- At ss the transistor ring's unit gain was about twice the stand-in's (0.61 against 0.32 MHz a unit), which left
  2.5 MHz after the corrections. The second correction takes the gain from the first two readings, clamped to 0.7 to
  2.5 times the characterised gain.
- In the whole top the detector decides at about +7 ps of port skew at tt, against 0.0 ps for the detector alone,
  and a sign check against zero failed on down decisions at 4.9 and 5.5 ps. Decisions are judged on their order
  against the skew, the offset is printed as decision_offset_ps and the model comparison takes it. The 7 ps is
  beyond the detector's 2 ps budget; unequal edge rates on ref and fb are suspected.
- A skew that never crossed zero made the model comparison raise, and the bench printed nothing. The comparison
  uses the whole record then, and each run's figures print on their own.
- With the integral DAC's filtered unit gate (see "Bias generator and DACs"), a step of the integral word reached the
  DCO only in part within 40 ns and crept on for 100 to 200 ns (+0.9 MHz at once, +1.6 MHz after 200 ns for two
  units at tt, against +2.0 MHz at once without the filter). The lagging integral path made the settling run
  oscillate with a growing swing (2526 / 625 / 3614 ps at tt / ss / ff). The filter was taken out of dac_int again.
- With the DACs as before, 1.6 us of settling run ended 100 to 120 ps out; the run is 2.8 us long.
- At ff the transistor run's ring did not start in one run: gmin stepping found an operating point that is no real
  solution (dco_en at 0.865 V with its input at 0, the ring's nodes at mid-rail), vring then fell to about 0.85 V and
  ck barely toggled. Source stepping failed and nodesets had no effect. Mended: the restorer's latch, metastable while
  the ring is held, was the cause (source stepping reported a singular matrix at its node a2n); the transistor run now
  starts it decided by an initial condition (see "Bias generator and DACs").
- With the band DAC's MIM filters the transistor run (scratch loop bench runs at each corner) met lock_skew and
  lock_sign at tt (22.9 ps, six up and three down), but at ss every decision was up (skew 12 to 79 ps) and at ff the
  skew walked from -44 to 158 ps. At ss and ff the ck period, read over 10 ns at a steady vring (1.0783 V at ff),
  falls by about 1.2 MHz at about 70 ns (800.2 to 799.0 MHz over 20 ns windows at ff, with vring 0.25 mV lower),
  so the sign chosen from the reading before the reference does not hold and kp 7 pulses cannot stop the walk within
  ten cycles; model_match at ff is 22.3 % for the same reason. The ff deck rerun with the bias nodes saved shows pcas
  rising 1.3 mV over the run while pb, nb and the band gate stay within 0.1 mV. Not mended; the rows are on
  signoff/pending.
- The settling run now starts as the logic leaves the loop after calibration: the integral word at the fitted
  oscillator's lock point from the first reference edge on, a phase step of 320 ps, the logic's own loop control
  (pundex_loop_control in the d_cosim image: five boosted gears of 48 cycles, boost 16 units halving, kp 7, ki 6 down
  to 1, a 96-cycle tail at ki 1) and then tracking at model/loop.py's KP_DEFAULT and KI_TRACK. The lock point is a
  quadratic through the band's three codes readings solved for 800 MHz; the run's own frequency before the
  reference put the word 0.003 unit from it at tt (scratch settling runs on the tt characterisation). The run stops
  21 reference cycles after the control's settling criterion (the decision, as the integrator takes it, has flipped
  four times in the last 16 cycles of tracking) or at a cap of 60 tracking cycles; lock_hold is judged on the 20
  reference cycles after the criterion, and a run that never meets it fails the bench.
- With 100 ps steps at most, the stand-in divider's fb edge (40 ps) and the buffered reference edge were stepped over:
  the crossings spanned whole 100 ps steps at fb and 50 to 100 ps at ref, so the detector's race and the measured
  skew were quantised by up to about 50 ps, half of lock_hold's limit. Mended with a comb of breakpoints around each
  reference edge at the detector (pulse sources whose corners are 100 ps apart within 0.2 ns), fb's stand-in edge
  widened to about 100 ps (tanh 70), and 400 ps steps elsewhere: ref crossings now span 7 ps and fb's 10 to 25 ps.
- A pulse source altered at a `stop` sets no breakpoints (the comb placed at the alignment stop gave none). The
  alignment is now a short deck of its own (the run's first 62 ns, reference held low), and the run repeats it with
  the reference and the comb in its netlist from the start.
- A fifth output port on the d_cosim wrapper (kp and done) broke cosim_tb ("mismatched XSPICE/co-simulator output
  counts: 128/132"). With gears the wrapper puts done and kp on the places of t123 to t126, which the settling run's
  word never reaches: the deck ties those units off and reads the lines, and the wrapper fails a run whose word
  reaches them.
- lock_hold, fourth attempt (scratch settling run at tt on the tt characterisation, schematic feed, device bypass
  on, 50 ps comb within 0.4 ns): the gears ran, but through the 96-cycle tail the skew walked from 0 to +235 ps with
  every decision up, and in tracking it swung on to -604 ps by the cap at 8.46 us (603.9 ps over the last 20
  cycles, no settling). The DCO's frequency did not follow the integral: over the tail the integral rose 0.4 unit
  while the frequency stayed 0.25 unit low. The noiseless sampled model with the same gears, steps and delays
  (a scratch copy of model/loop.py's run with boost) settles within 5 ps from gear 5 on, so the gears are not the
  cause.
- lock_hold, fifth attempt (as the fourth with a 100 ps comb, device bypass on, cap 8.06 us): not settled by the
  cap; 31.3 ps over the last 20 cycles, but the skew swung between -72 and +84 ps over about 1.5 us with the
  integral lagging the phase by 0.5 to 1 us (logic trace), so the criterion never held.
- The cause is device bypass: the same deck held at the lock word (codes deck, 1.5 us) wanders by +-0.08 MHz with
  pcas, pcas_f and dac_int's nbias moving by 0.1 mV, and stays within 0.05 MHz with every bias node still to 10 uV
  with bypass off (scratch runs fz1, fz0 at tt). In the loop the stale charges follow the switching, so the
  integral path's gain lags. An `option bypass=0` given at a `stop` is not applied on `resume` (the run's CPU was
  unchanged), so bypass cannot be turned off for the tail alone.
- lock_hold, sixth attempt (as the fifth with device bypass off): the gears settle as the model does (skew within
  8 ps through the tail), the criterion holds 4 cycles into tracking, and the 20 cycles after it hold 21.6 ps. It
  cost 1780 s of CPU against 853 s with bypass. Merging the integral units that a run's word cannot reach (24 units
  each side of it; the units are alike and share every node but their drain) into one instance on each side cuts
  the deck by 23 % with the frequency unchanged to 0.1 kHz (800.0128 MHz both, codes deck at tt with bypass off);
  the wrapper fails a run whose code leaves the window.
- The ten-cycle transistor run corrected its word twice inside the run (at about 33 and 64 ns), and each code step
  left the DACs and the bias network recovering while the reference started: at ss the ck period read before the
  alignment fell by about 1.2 MHz just after the second correction's load at about 69 ns, which chose the wrong sign
  for the phase step and let every decision come out up (the recorded lock_sign_corners miss). The run now starts on
  its word from the operating point and never steps it: two probes of the same deck without a reference (the
  stand-in's lock point and 4 units above it) give the transistor ring's unit gain and the quarter-unit word for
  800 MHz, and the reference starts on fb's first edge after the probes' window. The run prints its start-word error
  in that gain, its up and down decisions, and each bias node's drift over the compared cycles.
- The first probes read ck from 14 to 34 ns and the reference started after 38 ns. At tt on the feed's dac_int
  (loop bench at tt, scratch) the probes gave 800.153 and 803.243 MHz, 772.5 kHz a unit against the stand-in's
  810.0, and word 67.50, but the run then ran at 799.558 MHz before the reference, 0.57 unit off against E6's 0.26:
  ck was still falling from 800.13 MHz at 13 ns to about 799.6 MHz at 37 ns as vring recovered from the ring's
  start. The probes now read 16 periods from 34 ns (their deck runs to 57 ns) and the reference starts after 58 ns. That run met lock_skew
  (43.3 ps) and lock_sign (six up, three down); over its compared cycles pcas_f fell 0.35 mV and dac_int's gate_f
  rose 0.09 mV, while pcas jumps by 3 mV at the modulator unit's steps (its inverters' sources sit on pcas).
- lock_hold, seventh attempt: the loop bench at tt on the feed's dac_int (PMOS units on a filtered gate, a twelfth of
  a band step; `signoff sim` loop at tt, schematic feed and extracted dco_core): the settling run started 0.025 unit
  from the lock point (67.707 units at band 38, 810.0 kHz a unit) and 371 ps out, the gears left the integral at
  68.71 / 67.96 / 67.71 / 67.71 / 67.83 units at their ends, the criterion held 4 cycles into tracking (6.95 us), and
  the 20 cycles after it held 4.8 ps (met). Its tracking against the noiseless model started on the same word and
  skew: 111 % of a 2.3 ps start, both within 7 ps. The bench took 26.9 CPU-minutes: settling run 947 s, transistor
  run 433 s, probes 116 s.
- model_match on that run: 25.2 % against 20, the transistor run's skew from -22.8 ps against the model's (dt_p at
  kp 7 of 3.80 / 0.84 ps up / down from measure_dtp), with the DCO still creeping up by about 0.2 MHz over the
  compared cycles after starting 0.44 MHz low (the early probe window above).
- lock_sign_corners at ss, first attempt of this release (loop bench at ss on the feed's dac_int, before the
  prop_pulse rebuild; the settling run was stopped for the merge): the probes gave 800.735 and 803.382 MHz (661.8 kHz
  a unit against the stand-in's 644.7) and word 65.75, the run started 0.11 unit off, and ck held 800.04 to
  800.16 MHz over 20 ns windows through the run: the 1.2 MHz drop is gone with the in-run corrections. But the phase
  step came out +4.6 ps where 8 steps of 2.27 ps were asked for (the alignment fell 13 ps short), under the
  detector's offset in the top of about 8 ps, so all nine decisions were down and sign_ok was 0 (skew within
  13.2 ps). The step is now 16 proportional steps. Over the run pcas_f fell 0.43 mV (device bypass; pcas itself
  stays within 0.3 mV over whole reference cycles) with ck steady to 0.1 MHz, so the transistor run keeps bypass.
- The loop bench at tt on the merged feed and prop blocks (`signoff sim` loop at tt; schematic feed, drawn dco_core
  with the cascoded prop_pulse, dt_p at kp 3 and 7 of 1.745 / 1.702 and 3.327 / 3.409 ps up / down): lock_hold,
  eighth attempt, 5.9 ps (met; settled 5 cycles into tracking at 6.97 us, start 0.038 unit from the lock point and
  344 ps out); model_match 5.2 % (met); lock_skew 88.7 ps (met); spur -54.2 dBc; power 5.14 mW. The transistor run
  missed lock_sign and the start word: its probes (34 to 54 ns) read 799.960 MHz on the lock point's word, but ck
  fell on to about 799.72 MHz by 44 to 54 ns and 799.71 MHz before the reference, 0.38 unit off, and the alignment's
  8-period reading called the DCO fast, so the step went in late (+53 ps) and drifted on to +88.7 ps with all nine
  decisions up. The probes now read from 50 ns, the reference starts after 74 ns, and the alignment reads 16
  periods. The run took 30.4 CPU-minutes: settling run 961 s, transistor run 475 s, probes 244 s.
- The detector holds dn from fb's last edge before the reference until the reference's first edge (up to a period),
  which slows the DCO by about 0.3 MHz there (loop bench at tt): the start frequency is read over 16 ck periods up to
  that fb edge.
- The settling run's tracking against the model stays a poor comparison: the loop holds within 6 ps, and a word
  0.23 unit from the open-loop lock point (the closed loop's) or a 0.1 unit error in the model's start frequency
  walks the model 2 ps a cycle away (570 % at tt). It is printed, not a row.
- The loop bench at ss on the merged blocks (`signoff sim` loop at ss, probes from 50 ns, reference after 74 ns, a
  16-step phase step): lock_hold 3.9 ps (met; 0.002 unit from the lock point, 427 ps out, settled at 6.95 us);
  model_match 12.6 % (met); lock_skew 35.4 ps and lock_sign_corners 1 (met: three decisions up, six down, with the
  detector deciding at 12.1 ps of port skew); spur -46.7 dBc; 24.9 CPU-minutes (settling run 716 s, transistor run
  412 s, probes 256 s). The start word missed E6 by a little: the probes gave 800.878 and 803.537 MHz at 67.00 and
  71.00 units (664.9 kHz a unit against the stand-in's 642.0), the quarter-unit word 65.75 was to give
  800.047 MHz, and the run read 800.192 MHz before the reference, 0.289 unit off against 0.26. The quarter-unit
  rounding alone leaves up to 0.125 unit, and 16-period readings of one word on two decks of the same start differ
  by up to 0.15 MHz (tt: 799.960 against 799.895 MHz at 34 ns, before either deck's reference).
- The loop bench at ff on the merged blocks (`signoff sim` loop at ff), transistor run: lock_skew 66.7 ps (met),
  decisions three up and six down with the detector deciding at 5.5 ps, but lock_sign_corners 0: the third up pulse
  moved vring by 0.087 mV against a quiet cycle's +0.103 mV, because vring rose through the run while pcas_f fell
  1.04 mV over the compared cycles, a wander under device bypass (pb, pcas and nb stay within 0.07 mV over whole
  reference cycles). The start word missed E6 as at ss: probes 800.870 and 805.380 MHz (1127.5 kHz a unit against
  the stand-in's 1107.1), word 62.25, and 799.591 MHz before the reference, 0.36 unit off. Turning device bypass off
  in the transistor run (about 1.75 times its CPU) is the next step for both. The settling run at ff: lock_hold
  7.4 ps (met; settled at 7.01 us), model_match 15.0 % (met), but it started 0.120 unit from the lock point
  (lock_start_word, 0.1): at 1107 kHz a unit the codes deck's three readings fit the curve to 0.13 MHz. The bench
  took 37.1 CPU-minutes at ff (settling run 1264 s, transistor run 538 s, probes 277 s), against 22.
- The loop bench gave no value at any corner in this release's CI run. The logic's last acquisition gear now holds
  kp 7 until lock (see "Logic"), while the loop's d_cosim wrapper ties the loop control's lock input low, so the
  settling run never left acquisition ("the loop never reached tracking" at the 8.06 us cap at tt and ss), and at
  ff the bench reached its 30-minute limit. The transistor run had finished at tt before the bench stopped: fb
  counted N ck periods each cycle, decision to clk_div 9.73 ns and back 10.12 ns, power 5.09 mW, skew within
  56.5 ps, start-word error 0.087 unit, but all nine decisions up. The mend is the logic's own lock detector
  (pundex_lockdet) in the wrapper, on the control's lock_enable, and a cap that allows the detector's two
  balanced 64-cycle windows (up to 192 cycles with their phase) before tracking. That lengthens the settling run,
  which runs without device bypass, by about a quarter, so the loop bench at ff would pass its 30-minute limit
  and CI its 200 CPU-minutes (166.1 in this release's CI run) unless the run is shortened elsewhere: one probe
  with the characterised unit gain saves about 130 s a corner. A scratch run of that mend at each corner (`signoff
  sim` loop, lock detector in the wrapper, the cap at 5 x 48 + 192 gear cycles) still gave no value: its settling
  runs ended after 398 / 398 / 401 compared reference cycles, under the 432 that the analysis then asked, so the
  run's end and the analysis' count need reworking together; its transistor runs gave skews within 56.5 / 48.0 /
  65.6 ps, a model match of 7.8 / 7.6 / 10.6 %, decisions of both signs at ss only, and start-word errors of
  0.087 / 0.506 / 0.089 unit, in 30.3 / 29.1 / 36.9 CPU-minutes. The mend is not in this release.

- The loop bench gives values again (`signoff sim` loop at each corner, three runs on this tree; schematic feed with
  the 32 Mohm band filter, drawn dco_core). What was mended, in the order met:
  1. The loop's d_cosim wrapper now runs the logic's own lock detector (pundex_lockdet, on the control's
     lock_enable and the integrator's rail), so the last acquisition gear ends on lock as in pundex_logic; the
     wrapper logs the lock. With it the settling runs locked 128 cycles into the last gear (the least: two
     balanced 64-cycle windows) at every corner and ended after 398 to 401 compared cycles. The analysis asked for
     the gears' 432 cycles (5 x 48 timed, plus the windows with one to spare, which sets the cap), so it failed a
     run that had met its criterion; it now asks for the 368 that tracking needs at the least.
  2. The wrapper's logic trace and its tracking line gave the integrator's accumulator with its two guard bits, four
     times the 7.8 word (286.6 units for 71.66), so the model's comparison with the settling run stopped on a word
     out of range. Both now give the accumulator less its guard bits.
  3. The settling run starts first, on the codes alone, and dt_p, the probes and the transistor run run beside it,
     so the bench's wall time is the settling run's and not the sum (an error in the later parts still lets the
     settling run finish and be read). The units merged outside each run's window are set by run: 16 each side of
     the lock point for the settling run (the first gear's boost of 12 units, and the integral within 1.1 units of
     the lock point through the gears at ss), 8 for the probes and the transistor run (the second probe is 4 units
     up). Merging does not move the frequency: the codes deck at 56.324 units at tt read 799.809 MHz whole,
     799.797 with 16 units kept and 799.795 with 24 (scratch decks, no device bypass).
  4. The codes deck now runs without device bypass, as the settling run does: with bypass, at tt it read 800.01 MHz
     over its 15 to 40 ns window at 56.324 units and then fell to 799.82 MHz by 60 to 80 ns, against 799.80 MHz
     held flat without bypass.
  5. The probes and the transistor run run without device bypass. With bypass the probe deck at tt read
     799.83 to 799.94 MHz from 14 to 80 ns, without it 799.02 to 799.12 MHz from 24 ns on; at ff with bypass ck
     fell from 800.28 to 799.89 MHz over the same time, without it it held 800.07 to 800.20 MHz (scratch probe
     decks of 90 ns). The start word came 0.40 / 0.45 unit off with bypass in the second run, 0.11 / 0.12 / 0.001
     unit without (tt / ss / ff). Without bypass the frequency is steady from 24 ns, so the probes read from 24 ns
     (their deck ends at 46 ns instead of 73) and the reference starts after 45 ns instead of 74: the transistor
     run took 465 / 417 / 608 s of CPU for 248 ns, against 466 / 430 / 545 s for 277 ns with bypass.
  6. The transistor run's phase step is six proportional steps at kp 7 (about 21 to 23 ps) instead of 16: with
     16 the decisions never turned within the run's nine at tt or ff (tt: 48.5 down to 35.1 ps, all up; ff: -65.6
     up to +1.0 ps, all down; scratch run before these mends), since a step of 3.5 to 3.9 ps less up to 1.6 ps a
     cycle of frequency error left in the run brings the skew back by only 2 to 4 ps a cycle, so lock_sign and
     lock_sign_corners could not be read. The step stays past the detector's offset in the top (+3.0 to +8.4 ps).
  7. The loop bench's time-out was 60 minutes (90 since; see below): it takes 23 to 37 CPU-minutes a corner in at
     most three threads (two since), and under the load of three corners and other runs on this machine the tt
     and ff runs passed 30 minutes of wall time (first run of this list).
  The third run (all of the above): lock_hold 3.86 / 4.19 / 9.28 ps, lock_start 314.2 / 302.0 / 317.8 ps, the
  settling run locked at 7.511 us and settled at 7.831 / 7.611 / 7.711 us; transistor run: lock_skew 19.6 / 30.7 /
  33.2 ps, model_match 8.2 / 10.0 / 14.3 %, sign_ok 1 at every corner (six up and three down at tt, one up and eight
  down at ss and ff, the detector deciding at +6.5 / +8.4 / +3.0 ps), start word 0.109 / 0.119 / 0.001 unit (E6's
  0.26 met), bias drift over the run at most 1.97 mV (pcas at tt, the modulator unit's steps) and 0.06 mV on every
  filtered node, power 5.09 mW at tt, spur -54.2 / -47.8 / -49.2 dBc, 26.3 / 23.1 / 33.9 CPU-minutes.
- lock_start_word at tt, 0.660 unit against 0.1 in that run (ss 0.014, ff 0.064): the settling deck ran at 800.45
  to 800.70 MHz on the lock point's word (56.742 units) from 10 ns on, where the codes deck without bypass reads
  799.983 MHz on the same word, and a sweep of the codes deck from 56.0 to 57.5 units in quarter units rose
  monotonically by 0.15 to 0.26 MHz a quarter (no step at the modulator unit). The two decks differ in the merged
  units (which moved nothing above), the kp lines (7 in the codes deck, the control's 0 in the settling deck until
  the loop runs) and the reference's bench sources. The settling run's own first 62 ns (its alignment deck, no
  device bypass, scratch copies at tt) read 800.529 / 800.594 MHz over 15 to 40 / 40 to 62 ns as it stands,
  800.527 / 800.592 with no unit merged, and 799.813 / 799.876 with the kp lines held at 7 instead of the
  control's 0: it is the kp lines. With up and dn low, prop_pulse's idle current into vring depends on kp, about
  0.7 MHz (near 0.9 uA) between kp 0 and 7 at tt, so the codes deck (kp 7) and the settling run's start (kp 0
  until its loop runs, some 60 ns after the reference starts) see different oscillators. On the chip the band
  search counts at kp 0 too and the loop then starts at kp 7 (listed on signoff/pending). With prop_pulse's dn
  steering pair in low-vt nfets (DCO core, Proportional step asymmetry) the same two decks read 800.030 and
  799.813 MHz over 15 to 40 ns: 0.22 MHz between kp 0 and 7 instead of 0.72. A codes deck at kp 0
  (scratch, no bypass) did not finish its 80 ns within 15 minutes, against about a minute at kp 7, and was not
  traced further. Attempts so far: codes read with bypass (0.038 / 0.002 / 0.120 before the logic's lock
  detector came in; 0.278 at tt in the first run of this list) and without (this run). With the low-vt pair the CI
  run of this release gives 0.072 / 0.044 / 0.039 unit (met).
- In that CI run the transistor run's first probe at ff never started: the whole top's operating point failed gmin
  and source stepping (a singular matrix at the restorer's AC-coupled input), and the transient's own operating
  point then crawled for over 22 CPU-minutes, where the same deck with the regular-vt dn pair had converged (135 s
  for the probe). With 1 Tohm from every node to ground (`.options rshunt=1e12`) the same deck converged at once
  and finished in under 2.5 minutes (scratch copy); the probes and the transistor run now carry it. It loads the
  band DAC's 32 Mohm gate filter by 3e-5 of gate_f, about 0.1 MHz, the same in the probes and the run, which are
  read against each other.

- model_match in this release's CI run: 28.1 / 20.3 / 11.5 % against 20, where the run before the low-vt dn pair
  and the 1 Tohm shunts gave 8.2 / 10.0 / 14.3 %. The rest of the loop bench held: lock_hold 3.81 / 2.98 / 3.92
  ps, lock_start 396 / 406 / 314 ps, lock_start_word 0.072 / 0.044 / 0.038 unit (met with the low-vt pair),
  lock_skew 24.1 / 13.1 / 24.8 ps, both signs at every corner, start word 0.099 / 0.066 / 0.016 unit, spur -45.8 /
  -48.0 / -44.1 dBc, power 5.09 mW at tt, 24.2 / 23.0 / 31.2 CPU-minutes. At tt the transistor run's skew read
  14.0, 24.1, 22.9, 15.8, 14.1, ... 3.3 ps (eight up, one down): the phase step came out 14.0 ps where 22.5 were
  asked, rose by 10.1 ps to the first compared edge, then fell by 1.2 and 7.1 ps before settling to about 2 ps a
  cycle; the model from 24.1 ps read 21.9, 25.0, 22.8 ... 6.6 ps, a dn step at its third point where the run fell by
  7.1 ps. The first compared edges carry the detector's dn held from fb's last edge until the reference's first edge
  (up to a period) and its stale first decision; the run and the model disagree on when those land. Not yet
  traced further; the comparison's start (which edge, and the held dn's charge in the model) is the first suspect.
- Cause of that model_match: the model started from the wrong logic state, not from a different loop. The model
  began each comparison as the logic leaves a preset (word loaded and captured, the modulator's phase at 0, every
  synchroniser quiet), but at the first compared edge the run's logic was elsewhere: the integrator loads the preset
  two clk_div cycles after the release (about 54 and 74 ns), the wrapper shows its own word until the modulator has
  taken the loaded one (about 83 ns at tt), the stale first decision (dn) reaches the integrator a cycle later, and
  the modulator then sits on a quarter-unit fraction with its phase on a carry boundary, where one LSB either way
  moves a unit's ck_sd slot. A slot is one unit for four DCO periods, 5.5 ps at tt, more than a proportional step
  (3.7 ps), so the model and the run put slot moves in different cycles (the model's +3.1 ps at its third point, the
  run's -7.1 ps). The same model from a preset state at the third edge reads 35.0 / 26.4 / 61.4 % (tt / ss / ff).
  Fix: the wrapper writes the integrator's and the modulator's state before every ck_sd and clk_div edge
  (`+state_trace`), and the comparison starts at the first edge after the stale one on which the logic runs on its
  own word and is not frozen (the third edge at every corner), from that state, with ck_sd's place against fb (one
  DCO edge after it). The model takes the state (model.loop.State) and ck_sd's place (sd_offset) as arguments of
  run() and phase_step(). On the same transistor runs (scratch reruns of this release's lock decks with the trace
  on; the decks are otherwise the CI run's and gave the same skews) model_match is 15.1 / 11.0 / 18.9 %. At ff the
  model now follows the run's +12.4 ps first step (a slot move with the word on a whole unit going one LSB down,
  60 units and 255/256); what is left is a few ps in single cycles (ff: 3.9 ps in the run against 8.2 in the
  model at the seventh edge), where the run's ck periods also carry about +-2 ps a period from the unit's slot and
  the dividers' load at each phase, which the model's instant unit does not have.
- In a CI run of a fresh clone beside other work on this machine (225 CPU-minutes against 164 alone), the model
  bench passed its 10-minute time-out at tt and ss and gave no values; its time-out is now signoff's usual 30
  minutes, and the loop bench's 90 (its ff run took 38 minutes of wall time there). The same figures of a run are
  counted as up to half as much CPU again when the machine is crowded (the transistor run's deck at tt: 432 s in
  the CI run, 632 s in a scratch copy beside that CI run), so the loop bench now keeps two simulations running
  (the probes one after the other beside the settling run) and `make test` runs signoff with half the physical
  cores as jobs, at least two (scripts/cores.py), and the tables, which no test reads, are built by `make tables`
  outside it. A CI run of a fresh clone with 4 jobs on this 8-core machine took 182.9 CPU-minutes and 35.0 minutes
  of wall time (its first quarter beside two other loop-bench runs), where 8 jobs took 214.6 and 34.6 beside other
  work: the loop bench's corners start first and set the wall time either way. On a quiet machine the release's
  CI run took 163.6 CPU-minutes and 30.6 minutes with 4 jobs (the loop bench 83.8, the model bench 20.0); the last
  release's work counted 163.5 here with 8 jobs and 257.4 on the CI machine, so the budget's margin depends on the
  machine.
- With the cold acquisition's first gear holding the integral until the decision first flips (design notes, Logic),
  the settling run's first gear lasts 1.10 us instead of 0.96 and the run locks at 7.651 us; lock_hold is 3.72 /
  3.28 / 4.05 ps and lock_start 396.1 / 406.0 / 314.1 ps (CI run of this release); the transistor run is unchanged.

- The loop bench measured dt_p at kp 7 alone to save its kp-1 slot (about 25 s a corner): kp 7 then sat in the dt_p
  deck's first slot, 150 ns in, and read up / dn 3.98 / 4.05 ps at tt, 3.78 / 4.00 at ss and 3.52 / 4.48 at ff,
  against 3.88 / 3.59, 3.48 / 3.46 and 3.49 / 3.59 in the second slot (202 ns, 30 ns after the kp change) where it sat
  before. The transistor run's phase step (six steps) moved with it, and model_match read 12.5 / 26.6 / 32.4 %
  (CI run of a fresh clone) where the same bench with kp 1 first gave 15.1 / 11.0 / 18.9. The change is reverted.
  The first slot is not settled, mostly in dn; the model bench's dt_p deck has kp 0 there (listed on
  signoff/pending). model_match at ff, 18.9 % against 20, moves by several % with a 10 % change of the step.

### The floorplan's loads and the reference's stage

- On the floorplan's wire loads the loop bench's model_match at tt read 31.1 % (`signoff sim` loop at tt,
  schematic blocks with the drawn dco_core; 49.5 % in an earlier run on the same loads), with the detector
  deciding at +8.98 ps and the settling run's held skew at a mean of +2.80 ps. Cause: the reference's copy, which
  gives the alignment ref's delay to the detector, carried 8 fF for the old 6 fF wire. It read 74.2 ps, where the
  real ref, with its 11.4 fF wire and the detector's input, reached the detector 96.3 ps after its source's
  mid-edge, so ref came 22 ps late: the +21.4 ps step asked read +1.4 ps at the first edge, below the detector's
  +9 ps, and the skew dithered between 7 and 11 ps (1.4, 7.3, 9.7, 9.9, 8.4, 9.5, 8.1, 11.0, 5.2, 7.9 ps).
- Fix, with the detector's (see "Detector", "Offset in the analog top"): ref reaches the detector through the
  top's ref_stage, and the copy carries what the top's ref carries, taken from the netlist: ref_stage, ref's
  cw_ load from the analog top and the detector's input flop (bbpd_flop, cleared by rst_n as the detector's
  is). The runs read ref at the detector's pin (xtop.ref). The copy now reads 150 ps at tt and the step stands
  where it was asked (-21.4 ps asked, -21.4 ps read at the first edge).
- In that first run the codes decks' operating point failed gmin and source stepping with ref_stage in the top;
  the transient operating point that followed took 55 to 111 s of CPU a deck (4 to 13 before), and left the
  feed elsewhere: the codes came 0.69 unit low (63.027 against 63.719) and lock_start_word read 0.584 units.
  ref starts low by an initial condition in every loop deck (it is low at time 0 in all of them); the codes
  decks then converge in 4 to 7 s and give 63.719 again.
- In the same run the transistor run's skew read -21.4, -16.3, 0.4, 1.7, 1.0, 3.4, 3.8, 4.0, 4.2, 4.8 ps: the
  stale dn of the first edge, the dn of the second and the DCO's drift (0.2 MHz slow over the compared cycles)
  had taken the step to +0.4 ps by the third edge, where the comparison starts (the logic runs on its own word
  from there), and model_match read 815.9 % of that 0.4 ps. The step was placed at the first edge since the
  comparison moved to the third. The run now places ref's first edge so that the step asked stands at the third
  edge: the skew at the first edge is the step less the stale dn's dt_p, less the second edge's decision (dn
  for an early fb, up for a late one) and less two periods of the drift read at the alignment.
- With both (`signoff sim` loop at tt; schematic blocks, drawn dco_core): skew 19.5, 25.8, 20.9 (the step, 21.4
  asked), 17.3, 15.4, 11.9, 8.9, 6.6, 4.3, -3.5 ps; the model from 20.9 ps read 18.3, 14.3, 10.4, 6.4, 2.5,
  -1.5, 0.4 ps; model_match 14.7 %, the detector deciding between -3.5 and +4.3 ps (decision_offset +0.43 ps),
  lock_skew 25.8 ps, sign_ok 1 (eight up, one down), start word 0.124 unit, spur -49.2 dBc, power 5.16 mW,
  settling run: lock_start 412 ps, lock_hold 8.32 ps, lock_start_word 0.041 unit; 14.6 CPU-minutes (28.9 in the
  first run of this list, on a more crowded machine: the same settling deck took 802 s there and 422 s here).
- At every corner (`signoff sim` loop at tt, ss and ff, one after the other on this tree; schematic blocks, drawn
  dco_core) every row of the loop bench is met:

  | figure | tt | ss | ff |
  |---|---|---|---|
  | model_match (%) | 14.7 | 10.3 | 13.5 |
  | transistor skew at the first compared edge, 21 ps asked (ps) | +20.9 | -24.1 | -19.0 |
  | decision_offset (ps; between the highest down and the lowest up) | +0.43 | +0.11 | -1.26 |
  | lock_skew (ps) | 25.8 | 34.5 | 36.1 |
  | lock_sign_corners (up / down decisions) | 1 (8 / 1) | 1 (3 / 6) | 1 (4 / 5) |
  | start word error, transistor run (units) | 0.124 | 0.158 | 0.124 |
  | lock_start (ps) | 412.2 | 350.9 | 312.4 |
  | lock_hold (ps; held mean) | 8.32 (-5.7) | 5.05 (-2.9) | 7.10 (-4.6) |
  | lock_start_word, settling run (units) | 0.041 | 0.021 | 0.002 |
  | spur (dBc) | -49.2 | -49.9 | -56.5 |
  | power (mW) | 5.16 | 4.43 | 6.18 |
  | decision to clk_div and back (ns) | 9.53 / 10.15 | 9.30 / 10.22 | 9.62 / 10.14 |
  | CPU (minutes; settling run / transistor run, s) | 14.6 (422 / 248) | 13.8 (407 / 222) | 21.1 (628 / 314) |

  The model from the step read -24.1, -10.9, -5.4, 0.0, 5.4 ps at ss against the run's -24.1, -11.7, -7.9, -2.5,
  1.2, and -19.0, -12.0, -5.0, 2.0 at ff against -19.0, -7.4, -5.9, -0.1, 4.5. The CPU is less than the 23 to 31
  minutes of earlier CI runs; the machine was quieter, and the loop's decks gained the ten devices of ref_stage and
  the copy's stage and flop.
- After the merge of the loop control's new slew-gear entry rule (built off) the loop bench at tt (`signoff sim`)
  met every row again: model_match 9.9 %, skew 22.9, 27.4, 24.8 (the step), 24.2, 18.6, 11.8, 8.8, 2.4, 3.9,
  -9.4 ps against the model's 24.8, 21.9, 17.6, 13.4, 9.2, 5.0, 0.8, -4.8 ps, lock_skew 27.4 ps, sign_ok 1 (eight
  up, one down), start word 0.127 unit, spur -49.2 dBc, power 5.16 mW, lock_start 354.8 ps, lock_hold 7.31 ps
  (held mean -5.2), lock_start_word 0.039 unit, 27.9 CPU-minutes (settling run 1158 s for 81788 time points,
  against 422 s for 65035 in the table's run and 870 s for 76087 in the first run of this list: the settling
  run's time points vary by a quarter from run to run and its CPU a time point by two with the machine's load).
  At ff after the merge: model_match 14.4 %, skew -36.1, -31.1, -20.5 (the step), -7.6, -3.7, 0.4, 3.5, -0.4,
  12.4, 9.2 ps against the model's -20.5, -13.0, -5.5, 2.1, 2.5, 3.0, 3.5, 4.0 ps, decision_offset -0.03 ps,
  lock_skew 36.1 ps, sign_ok 1 (four up, five down), start word 0.124 unit, spur -53.0 dBc, lock_start 327.6 ps,
  lock_hold 8.82 ps (held mean -5.7), lock_start_word 0.002 unit, 19.9 CPU-minutes (settling run 593 s,
  transistor run 319 s). At ss after the merge: model_match 11.2 %, decision_offset -0.07 ps, lock_skew 34.5 ps,
  sign_ok 1 (three up, six down), start word 0.158 unit, spur -49.9 dBc, power 4.43 mW, lock_start 325.6 ps,
  lock_hold 4.88 ps (held mean -2.7), lock_start_word 0.043 unit, 15.9 CPU-minutes.
- The settling run's held skew now has a mean of -5.7 ps (+2.8 before): its stand-in divider drives fb through
  a tanh and 1 kohm, which rises in 73 ps (20 to 80 %) where ref_stage rises in 48 ps, so the detector sees the
  stand-in's fb late by the same mechanism. div_dff's fb rises in 45 ps; the stand-in's output is not yet matched
  to it.

### The transistor run's sign on the high_po bias_gen

- On the high_po bias_gen, the floorplan's loads and ref_stage in the top, the loop bench at tt (`signoff sim`
  loop at tt; schematic blocks, drawn dco_core) missed lock_sign and lock_sign_corners: nine up decisions, no
  down. The skew read 29.1, 32.7, 29.0 (21.5 ps asked), 34.2, 32.7, 32.3, 27.4, 24.8, 22.2, 13.7 ps; the
  alignment had read the period 2.1 ps a cycle short (ck over 24.3 to 44.3 ns: 800.08 MHz), so it took a late
  fb (+21.5 ps) and led it by two periods of that drift. At ff the same tree missed them too (`signoff sim` loop at ff): nine down, no up, skew
  -33.3, -30.8, -30.2 (-21.5 asked), -26.3, -29.3, -28.4, -26.1, -17.4, -21.1, -13.2 ps, the period read 0.8 ps
  a cycle long. ss met them (`signoff sim` loop at ss: three up, six down, -33.8 ps at the first edge where
  -30.8 was asked).
- Cause, from the run's waveforms (fb's periods less the proportional steps in each) and the logic's state
  trace:
  - The DCO's frequency on a fixed word still moves over the first reference cycles after the ring's start:
    xtop.pb rose 0.14 mV from 15 to 55 ns at tt, and ck's frequency over 16 periods fell from 800.86 MHz at
    9 ns to 800.08 at 24 ns and 799.8 at 45 ns, then wandered by about 0.15 MHz. fb's periods at tt read
    -3.8 ps against T_REF before the alignment, +2.6 ps in the next (no decision in it) and about +0.5 ps a cycle
    on average over the run: the DCO ran slow where the alignment's read said fast, about 2.5 ps a cycle
    (0.1 MHz) off, so the step stood at 29.0 ps at the third edge and the drift held it up against the ups.
    At ff fb's periods read -2.0 and -2.5 ps before the reference and -1.4 ps a cycle over the run (fast)
    where the ck window read +0.8 ps (slow): the sign taken was the wrong one and the dns ran against the
    drift.
  - The word the logic takes at the hand-over: the probes' quarter word was a whole unit (64.00 at tt, 68.00
    at ss). The integrator takes one LSB down from its decision synchroniser's reset state and one from the
    stale dn of fb's held edge (acc 16384, 16383, 16382 at tt), so the fraction wrapped to 255 and the
    modulator, its phase at 0, held unit 63 for two ck_sd slots (98.4 to 108.4 ns): fb 10.3 ps late between
    the third and fourth edges (the run's +8.5 ps period there, with an up in it; the model from the traced
    state read the same, 29.0 to 37.6 ps).
  - The sign convention of against_drift (fb late when the DCO runs fast) and the lead's stale dn and second
    decision were as the run showed them (dn at the first edge, a decision of the step's sign at the second).
- Fix (the bench; no design value and no limit moved):
  - The run stops a second time 12 ns after the reference's second edge (its decision pulse over, ref low).
    There fb's last two periods, from its edge before the reference's first to its edge at the second, less
    the first edge's stale dn, give the drift; fb's next edge is predicted from its last, a period, that
    drift and the second edge's decision (dn for an early fb, up for a late one), and the reference's edges
    from the third on move so that the step asked stands there with the sign that drift carries back through
    zero (reference_realignment; no time is added to the run). On the waveforms of the runs before the mend the same
    reading gives +0.66 ps at tt, +0.7 at ss and -2.3 at ff, the sign each run's drift asked for.
  - The run's preset carries the two LSBs the integrator takes down at the hand-over (HANDOVER_LSBS), so
    the logic's word after them is the probes' word and no unit drops for the hand-over.
  - A first attempt counted one stop in the run's deck, and the bench failed the run on its two
    interruptions (`signoff sim` loop at tt and ss, 16.1 and 14.5 CPU-minutes, no figures).
- With both (`signoff sim` loop at tt; schematic blocks, drawn dco_core) every row of the loop bench is met. The
  realignment read the drift +0.64 ps a cycle (slow) and asked -21.5 ps; the skew read 29.1, 32.7, -20.3 (the
  step), -16.8, -8.8, -2.4, 3.7, 2.7, 4.7, 2.6 ps against the model's -20.3, -14.2, -8.0, -1.9, 4.2, 3.2, 7.5,
  6.4 ps; lock_sign and lock_sign_corners 1 (five up, four down), decision_offset +0.08 ps, model_match 6.16 %,
  lock_skew 32.7 ps, start word 0.161 unit (transistor run), spur -52.7 dBc, power 5.16 mW, free offset
  -0.095 MHz, lock_start 407.8 ps, lock_hold 6.33 ps, lock_start_word 0.005 unit, decision to clk_div and back
  9.57 / 10.15 ns; 17.6 CPU-minutes (transistor run 321 s for 10413 time points, against 283 s for 10436 before
  the mend with the machine less crowded; settling run 483 s).
- At ss with both (`signoff sim` loop at ss, same tree) every row of the loop bench is met: the realignment read
  +0.52 ps a cycle (slow) and asked -21.6 ps; skew -33.8, -28.1, -22.9 (the step), -19.0, -14.1, -6.9, -3.0,
  3.0, 1.8, -0.6 ps against the model's -22.9, -17.6, -12.3, -3.0, 2.3, 0.4, 9.7, 7.8 ps; sign_ok 1 (two up,
  seven down), quiet vring steps +0.044 mV, decision_offset +0.60 ps, model_match 13.3 %, lock_skew 33.8 ps,
  start word 0.123 unit, spur -51.6 dBc, power 4.49 mW, lock_start 326.7 ps, lock_hold 3.54 ps,
  lock_start_word 0.036 unit, decision to clk_div and back 9.49 / 10.22 ns; 15.5 CPU-minutes (settling run
  438 s, transistor run 271 s).
- At ff with both (`signoff sim` loop at ff, same tree) lock_sign and lock_sign_corners are still missed and
  model_match is missed (20.6 %; 14.7 % before the mend). The realignment read the drift -1.91 ps a cycle (fast)
  and asked +19.9 ps; the skew read -33.3, -30.8, 14.3 (the step), 14.1, 0.8, -1.1, -1.0, 1.4, -5.2, -3.2 ps
  against the model's 14.3, 9.1, 3.9, -1.4, 0.1, -5.2, -3.7, -2.3 ps: four up, five down, decision_offset
  -0.10 ps. sign_ok reads 0 on the vring check: the quiet steps (8 ns after each reference edge) read
  -0.214 mV (+0.034 before the mend), so the first dn's -0.199 mV counts as no fall. Each quiet step reads
  +0.03 mV at the first reference edge and -0.20 to -0.28 mV at every edge after the hand-over; by the state
  trace no ck_sd edge falls in those windows, and clk_div's edge (about 10.1 ns after ref's) does. After the
  fifth reference edge vring falls by about 0.3 mV from 7 to 11 ns, where before the mend it rippled by 0.5 mV
  about its level (the two runs' lock.dat, 0.5 ns means). Its cause is not yet found: the preset's two LSBs (fraction 194 where it was 192) are the change to look at first. The
  step stood 5.6 ps short of the one asked, its cause not measured: the hand-over falls between fb's second
  and third edges, where the prediction holds the modulator's pattern as the bench showed it (a unit is about
  6.7 ps of fb a ck_sd slot at ff). Not yet mended: the quiet steps' fall after the hand-over is to be found first, then the
  prediction is to take the hand-over's slots; neither was run. 23.0 CPU-minutes (settling run 646 s, transistor run 382 s, two runs on the machine).

## Start-up

The start-up bench (benches/startup.py, `signoff sim` startup) runs bias_gen, dac_band and dac_int as schematics,
with prop_pulse's schematic as the load on pb and nb and the top's wire loads, each DAC into its own meter held at
the ring's 800 MHz vring (1.07 / 1.105 / 1.098 V at tt / ss / ff). cal and the band code follow the logic: cal high
from en until the search ends, and the trial codes stepping six reference cycles after each 64-cycle count, for
800 MHz at the corner (the path comes from the bench's own DAC currents through the ring table of the corner's
committed parameter set). The integral word stays at mid-code, whose 127 static units run as two merged instances.
The first reference edge comes as bias_ok rises, the earliest search the logic can make, and a unit test runs the
logic in Icarus against the bench's schedule. Two cases run at each corner: en high through a 10 us supply ramp with
the logic out of reset throughout, and en rising 2 us after the supply has come up. All figures below are schematic.
Held 50 mV lower or higher at tt, vring moves the row by less than 0.001 band step and leaves the path as it is
(scratch runs).

- The first deck started with en low on a settled supply, and bias_ok rose 0.3 ns after en, before pb carried any
  current. bias_gen's operating point with en low is no solution: sense at -121.6 kV and det at 1.97e9 V, the nodes
  of the two xhigh_po resistors of its bias_ok detector, and a 1.5 us transient from that point stopped on "timestep
  too small" at tt. The cause inside bias_gen is not found (its .nodeset near the running state is the first
  suspect). The bench now brings the supply up over 1 us with en low and raises en at 3 us, where the parked state
  comes from the transient.
- At ngspice's default reltol of 1e-3 the DAC currents at counts 2 to 6, long settled, read up to 0.11 band step off
  their operating points at the same codes (0.10 with reltol 1e-4), which is the row's whole limit. With reltol
  1e-5, abstol 1e-14 and vntol 1e-9 they agree within 0.0011 band step, and within 0.001 of a run at reltol 1e-6;
  device bypass on or off changed nothing at 1e-5. The en case's transient takes 7.5 s of CPU against 5.3 s at tt.
- startup_dac_settle misses at every corner, at the first count only: 2.29 / 7.38 / 0.25 band steps (tt / ss / ff,
  both DACs together, en on a settled supply), where the band DAC is -0.10 / -3.04 / -0.001 and dac_int -2.19 /
  -4.34 / -0.25 band steps off. Counts 2 to 6 are within 0.009 band step at every corner in both cases, but for the
  second count at ss after en (-0.070, dac_int still settling). On the ramp the first count is -0.03 / -1.65 /
  +0.0002 band steps off. The cause is the filters' capacitors: cal shorts the filter resistors, but dac_band's
  gate_f (10.8 pF of MIM and 18.8 pF of cell gates) still slews from vdd on its diodes' 30 uA, dac_int's gate_f
  (16 pF) on 10 uA and pcas_f (10 pF) on xm9's 20 uA. bias_ok, which judges a pb copy, rises 0.29 / 0.35 / 0.24 us
  after en, and the first count ends 1.8 us after it (17 and 73 reference cycles), while both DACs come within 0.1
  band step of their settled current only 2.50 / 3.21 / 1.94 us after bias_ok. The first window's mean current is
  21.8 / 32.5 / 13.5 band steps low, so the first count reads far below its band. At ff, where the target band (29)
  lies under the first trial (32), the first count keeps bit 5 wrongly and the search would end on band 32, 3 bands
  high; at tt and ss the right decision there is to keep, so the low count does no harm at N = 16. By the same
  arithmetic, not run, a target band between about 11 and 31 at tt would be decided wrongly. On the ramp bias_ok
  rises at 84 / 79 / 87 % of the supply, 0.58 / 1.05 / 0.27 us before it reaches 90 %, and the first count at ss
  runs while the supply still rises.
- Attempts, each a scratch run of the bench with the logic's bias wait (BiasCycles in pundex_seq, 16) lengthened and
  the logic itself unchanged: 60 / 80 / 100 / 125 / 150 cycles at ss give 0.64 / 0.17 / 0.045 / 0.0086 / 0.0017 band
  steps, with the first window's mean -5.79 / -2.15 / -0.69 / -0.14 / +0.03 band steps (en case); 100 and 150 cycles
  give at most 0.006 band step at tt and ff, and no wrong decision anywhere. A bias wait of 100 cycles meets the row
  at every corner and 150 puts the first window's mean within 0.1 band step, for 1.7 or 2.7 us more of cold start.
  A faster slew of the DAC gates while cal is high would serve as well and is not tried.
- Fix: the logic's bias wait (BiasCycles in pundex_seq) is 100 reference cycles. With it the logic's cocotb bench
  (`make logic-tb`, committed parameter sets) passes its 39 cases with cold_lock_us 21.21 us (2 us more than with
  16), and the RTL unit benches pass.
- After each band change the total current settles over about 1 us with an overshoot of up to 0.12 band step at
  300 ns (pcas_f is kicked 25 mV by the bits' inverters), so the mean over windows 2 to 4 is 0.02 to 0.09 band step
  off where each count's end is within 0.009 once the DACs have settled. The bench prints it as window_err.
- When cal falls the DACs step by +0.16 / +0.14 / +0.19 integral units (+0.14 / +0.12 / +0.16 from dac_band, the
  rest from dac_int), the bypass gates' charge, which the filters then hold. At ss the search ends with a band
  change (53 to 52) one reference cycle before cal falls, and the DACs end 0.22 units below their settled current
  with that step's transient held by the filter; 0.17 / 0.18 units above it at tt / ff.
- bias_ok: 0.29 / 0.35 / 0.24 us after en on a settled supply (startup_bias_ok, met). CPU of the whole bench
  (`signoff sim` startup, one corner at a time): 19.3 / 19.3 / 20.0 s at tt / ss / ff, and 27.0 / 27.8 / 29.8 s in
  the last runs on a busier machine.
- The en-low operating point on a settled supply (the first deck's failure above) is bias_gen's, not the deck's.
  The start-up bench's en deck with the supply settled from the start and en low, run to its operating point:
  with the former bias_gen (before the temperature coefficient) sense -121.6 kV and det 1.97e9 V at tt with the
  bench's options and with KLU alone, as recorded; with today's bias_gen the parked state (pb and det at vdd,
  sense 0.26 uV, bias_ok 8 nV) at tt 27 C, ss 105 and -40 C, ff -40 and 105 C and tt -40 C, after gmin stepping.
  The former bias_gen reaches the parked state too once sense and det are seeded near the running state, so they
  are now in bias_gen's nodeset. The runaway: both nodes hang on xhigh_po bodies alone, whose expression turns
  negative beyond a few hundred volts, and ngspice's relative tolerance passed the point there.
- A deck starting en from that operating point (settled supply, en at 0.2 us, a check that pb is at vdd and
  bias_ok low before en) reads at ss startup_dac_settle 0.0203 band steps and window_err 0.237, against 0.0577 and
  -0.814 from the bench's supply brought up with en low over 1 us and en at 3 us: the DAC filters' nodes (gate_f
  behind 32 Mohm) start elsewhere, and the bench's case is the worse one. The bench keeps its case; the operating
  point case would be a third case at about 9 s of CPU a corner, not added.

## Range, duty and gate benches

- The range bench's .dc sweeps took 67 s at ss and 49 s at ff against 4 s at tt: at ss and ff bias_gen's operating
  point needs gmin stepping at every .dc point, even where nothing changes between points. The sweep now uses five
  vring points and ten codes. The cause inside bias_gen is not found.
- A 40 ns spot transient through the DACs cost 48 s of CPU, 78 % of it in dac_int's 400 devices. `.options
  bypass=1` halves that with the frequency within 0.01 %, and the spot checks are eight codes of twelve cycles.
- The ring's first cycles ran 6 % fast for 15 ns, because vring charged while the ring was held and the start drew
  little current. The ring is now released at 10 ps with vring started 15 mV/mA below its expected value.
- The ring's frequency read 0.06 % low at 60 trap steps a cycle, 0.13 % at 40 and 0.3 % at 30: the largest step is
  a sixtieth of the expected period.
- Duty read 50.12 % 10 ns after the ring started against 49.89 % from 15 ns on, because the restorer's coupling
  (2.3 ns) and vring settle over about 15 ns, and the two chains give alternate cycles of 49.80 and 49.99 %. Duty
  runs settle for 14 cycles and average an even number of cycles.
- The integral span came out at 7.60 to 7.77 band steps (dco_range) against the plan's 8, because the tuning curve
  is concave: a unit of 1/16 of a band step and a span of 8 steps cannot both hold. It still leaves +-3.8 steps
  against the 3 needed for residual and drift in the plan; listed on signoff/pending.
- With the rebuilt integral DAC the range bench stopped at ss on its ring run at the new top current (1104 to
  1108 uA): the frequency still moved 0.31 to 0.41 % across its window against the 0.3 % that passes as settled.
  The run's vring was started 40 mV high, from a line in the current through the two nearest points, while vring
  rises about as the square root of the ring's current. The guess is now a line in the square root of the current:
  the same bench at ss (`signoff sim` dco_range, ss_105C_1v71) gives 253.8 / 916.7 MHz, 8.05 % overlap and 0.27 %
  composition error in 173.9 s of CPU, where twelve settling cycles instead of eight would have cost 194.6 s.
- With the cascoded prop_pulse in dco_core, ring_buffer lost 1 to 5 of its 20 mismatch samples at ss and ff:
  ngspice printed "out of range for ^" from a poly resistor's expression in the restorer (xbn) during the operating
  point's first plain Newton iteration, and the runner stops on any error line. Gmin stepping then reached the
  operating point, and the same deck started at gmin stepping (`.options noopiter`) reaches the same point (vring,
  the phases, ck, pb and nb equal to every printed digit, ss sample 2) with no error. The duty runs now start that
  way: 20 of 20 samples at ss (48.89 to 51.20 %) and at ff (48.64 to 51.14 %), `signoff sim` ring_buffer.
- On the redrawn floorplan's wire loads (ph_p and ph_n 11.7 fF against 6.3, ck and ckb 29.8 fF against 12.3, vring
  17.1 fF against 8.5) the ring at the benches' start of 945 uA ran at 795.0 / 770.3 / 794.5 MHz (tt / ss / ff,
  `signoff sim` ring_buffer, extracted dco_core) against 800.4 MHz at tt before, so the duty search stopped on its
  first run 0.6 % under 800 MHz at tt and ff and needed a second run at ss (and in 2 and 4 of the 20 mismatch
  samples at tt and ff). The 800 MHz start is now 952 uA, from those runs' gain: 799.5 / 794.3 / 799.6 MHz, duty
  49.53 / 49.59 / 49.61 % (one run at tt and ff, two at ss; 48.27 to 50.89, 48.40 to 51.77 and 48.50 to 50.82 % over
  the 20 mismatch samples), against 49.71 / 49.72 / 49.73 % in the release's CI run. The loads, not the frequency,
  moved the duty: the tt run's deck with the former loads gave 804.9 MHz and 49.69 % (scratch run), and the run at
  945 uA read 49.50 % at 795.0 MHz. `signoff sim` ring_buffer took 155 / 203 / 124 s of CPU (nominal and 20 samples)
  against 198 / 343 / 243 s from 945 uA, on a machine less loaded. The gate bench's en-fall search started at 405
  uA, which gave 394.0 / 411.8 / 356.7 MHz and took 2 / 2 / 3 runs: 400 MHz lies at about 412 / 391 / 454 uA, 0.86 /
  0.83 / 0.89 MHz/uA, so no one start is within the search's 1 % at every corner. It now starts at 412 uA with a
  gain of 0.86 MHz/uA (1.0 before): 1 / 2 / 2 runs, shortest phase 49.39 / 49.68 / 49.48 % (49.34 / 49.77 / 49.47 %
  from 945 and 405 uA; 49.38 / 49.87 / 49.53 % in the release's CI run), and the bench's CPU 42.8 / 46.7 / 47.1 s
  against 88.8 / 74.7 / 85.3 s.
- dco_fixed_codes takes its two corner ring runs at START_800 -+ 4 %. At 952 uA its rows read dco_drift 0.535 /
  0.967 band steps and dco_supply 0.548 / 0.691 %/100 mV (tt / ss, `signoff sim` dco_fixed_codes, on bias_gen's
  xhigh_po reference with its seeds) against 0.537 / 0.863 and 0.565 / 0.786 from 945 uA: at ss 800 MHz lies at
  about 999 uA, beyond both runs (914 and 990 uA against 907 and 983), and where the line through them is read moves
  the drift by a tenth. Both rows hold; ff, and the high_po reference, were not run with the new start.
- On bias_gen's high_po reference, merged last, ring_buffer reads 49.54 / 49.60 / 49.64 % (799.5 / 794.3 / 799.6
  MHz; 47.98 to 51.13, 48.78 to 51.60 and 48.28 to 51.31 % over the 20 mismatch samples, whose draws now include the
  new bias_gen's devices) in 108 / 211 / 128 s of CPU (`signoff sim`, nominal and samples), and gate 49.36 / 49.74 /
  49.42 % in 37.5 / 44.1 / 49.4 s, the same run counts as above.
- The range bench on the merged blocks (`signoff sim` dco_range, extracted dco_core), first on bias_gen's xhigh_po
  reference: band 0 at code 0 259.98 / 246.01 / 274.42 MHz, band 63 at full code 1061.1 / 892.7 / 1274.7 MHz (tt /
  ss / ff), against 262.1 / 253.8 / 269.7 and 1068 / 916.0 / 1260 MHz in the release's CI run. At ss the top fell
  2.5 %: the same top spot deck with the floorplan's former loads (vring 8.5, ph 6.3, ck 12.3 fF) ran at 898.1 MHz
  against 892.7 (scratch run), so 0.6 % is the loads and the rest that reference, which lowered the DAC currents at
  ss by 2.9 % (model bench's DAC deck, base 219.1 to 212.8 uA). On the high_po reference now merged: 259.92 / 251.56
  / 263.65 MHz, 1060.7 / 909.1 / 1236.8 MHz, least overlap 8.65 / 8.09 / 9.31 %, composition error 0.17 / 0.26 /
  0.13 %, integral span 10.20 / 10.08 / 10.30 band steps, all met; the top at ss is 0.8 % under the release's, about
  the loads' 0.6 %, and at ff 1.8 % under, with the DAC currents 1.6 % lower there. CPU 97.6 / 93.0 / 94.4 s (the
  bench's own record).
- dco_step_tb and prop_mismatch hold pb and nb on diodes of their own and carry none of the top's wire loads, so
  neither the bias nor the floorplan reaches them, and they read as in the release: prop_step +4.13 / +8.52 / -12.44
  %, prop_match 2.14 / 2.52 / 0.91 % (dco_step_tb, 66.1 / 56.0 / 69.5 s of CPU), prop_asymmetry_corners -6.81 /
  -13.83 / +15.26 % and prop_asymmetry -20.00 to -1.61 % over the 10 samples at tt, 7 outside 5 % (prop_mismatch,
  416 s of CPU at tt with the samples, 161.4 / 163.1 s nominal at ss / ff; `signoff sim` at each corner, extracted
  dco_core).

## Floorplan and R4

- In the R4 deck a time step capped at a tenth of a ck period made fb's second period 15 ck at N = 16: the
  divider's dynamic nodes were integrated too coarsely. The deck keeps 50 steps a ck cycle and checks every fb
  period to within 0.02 ck.
- The first R4 deck found fb in a probe run and then placed ref, 6 CPU-minutes at tt. fb's first edge is now
  predicted from the ck-edge count plus 0.21 ns, and the skews at the pins are checked; both ratios run in one
  process, about 1.5 CPU-minutes a corner.
- The first floorplan's wire loads were set for blocks that no longer existed: dco_core as a 66 x 66 um square of its
  MIM (drawn, it is 206.1 x 80.1 um) and both DACs at their predecessors' outlines. scripts/floorplan.py now reads
  the netlists and dco_core's GDS and prints the top's cw_ lines, and `--check` fails when the netlist's loads
  differ (doc/floorplan.md). Every load between blocks grew, most by 1.9 to 2.5 times.
- dn's label in the drawn dco_core lies 8.4 um deeper than up's, so dn alone would have carried 2.2 fF less than up
  into the detector's output; dn runs beside up instead, for one load.
- The detector's offset follows its input loads (bbpd_tb deck copies at tt, schematic): +0.03 ps with equal loads,
  +2.41 ps with the first estimate's 6.0 fF on ref and 4.4 on fb, +3.97 ps with 11.4 and 5.8. fb therefore takes
  ref's length (11.4 fF each).
- On the new loads the ring at tt runs 0.67 % slower at the same feed (ring_buffer 800.39 to 795.01 MHz at 925 uA),
  from the heavier ph and ck lines; gate's en-fall start at 405 uA came out of its 1 % window.
- bias_gen with its temperature coefficient (3586 um2 of devices, was 1468) no longer fitted at 61 um wide under the
  clock group (the script stopped: dac_int did not fit under it); it was placed 100 um wide (100 x 90 um), which
  moved only nb, 51.7 to 52.8 fF. On high_po with the low-vt mirror it has 4719 um2 and did not fit at any width
  with its top level with the restorer's; the placement now rests it a channel above dac_int where it is too tall,
  at 129 x 92 um, and dac_band moves up 2 um: vring 17.3, pcas 45.7, nb 53.1, b0..b5 52.6 fF.

## Logic

- `ref` is a SystemVerilog keyword, so pundex_logic's reference port is the escaped identifier `\ref `; cocotb reaches
  it as `dut.ref`.
- The reset test first counted 416 unknown output bits, because the bench set rst_n to 0 in its declaration and no
  falling edge reached the asynchronous resets. rst_n now starts unknown and is driven low.
- Tracking at N = 8 with ki 2 and kp 3 held a 1.5 ns limit cycle: at 400 MHz the integral adds 0.64 ps a cycle to
  the phase, which over the loop's four-cycle delay exceeds the 2 ps proportional step. The default ki is 1.
- Acquisition with a 4-unit boost slipped cycles at N = 8, because the search leaves up to about 12 units of
  residual frequency and a slipping phase averages the decisions to nothing. The boost is 16 units and halves over
  five gears of 48 cycles, with ki falling by one each gear.
- lor came 10 to 11.7 reference periods after the last edge during the /16 search at N = 8, where clk_div is 17 to
  25 MHz and its synchroniser alone takes up to six periods; 8 periods cannot be met on clk_div. The watchdog now
  samples the Gray count on ck_sd, with a stall limit learnt from the last two gaps plus two samples; the worst case
  is 3.6 periods (logic_tb). The flow must time ck_sd at fdco_max / 4, about 3 ns at ff, not the plan's 4.5 ns.
- The learnt limit raised a false lor at every search start, because the first two changes out of the synchroniser
  arrive on consecutive cycles and taught a gap of one. The first two changes after arming are not learnt.
- A reference slow from the start is learnt rather than lost, and at 10 MHz the window count (16 fdco / fref) wraps
  past 1023 and could steer the search. The watchdog flags a learnt gap of 12 ck_sd cycles as slow, and the search
  fails on it.
- After the reference returned half a period off in lock at N = 8, tracking (kp 3, ki 1) held a limit cycle of about
  +-350 ps with a 3.3 us period, so lock never returned within 40 us (logic_tb, reference_loss_high_2_n8). A
  bang-bang loop settles only while kp's step beats the phase ramp that ki builds over the loop delay of about 4.5
  cycles; one integral step moves fb by 0.36 ps a cycle at N = 8 against 0.14 ps at N = 16, so at N = 8 the loop had
  no damping, and the relock's pull-in ran the integral, correct when lor froze it, several ps a cycle off. Tracking
  ki is one less from N = 12 down, the integral holds through the relock's boosted gears, and a relock gear ends
  after two decision flips. Relock at tt is 3.8 to 5.6 us where it was 4.9 to 27 us or never. Realigning the divider
  on a reference edge was rejected, because resetting the divider clears the output gate and would stop clk_out.
- The unit benches' DCO line took the integral unit at a twelfth of a band step (E3), and pundex_logic_tb's cold starts
  then missed their band checks (band 18 against an ideal of 20 at N = 12): the ideal bands were constants of the old
  line. They are 33, 3 and 18 on the new one.
- With the parameter sets regenerated on the drawn dco_core, disable_with_gate_open (ff set, N = 8) found no lock
  within 40 us (logic_tb, the release's CI run). Its trace: the search ended at 10.74 us, acquisition at 17.63 us, and
  tracking then swung +-350 ps with a 5 us period, the decisions one-sided for 2 us at a time. The drawn prop_pulse's
  unequal steps (kp 3: 1.69 ps up, 0.47 ps down) were the first suspect; the cocotb case rerun over eight seeds on
  variants of the ff set (model, N = 8, kp 3; runs in the logic bench's harness) showed that the mean step was the
  cause, not the asymmetry nor the feed's noise:

  | ff set, N = 8, eight seeds | lock within 25 us | late (us) | no lock in 40 us |
  |---|---|---|---|
  | drawn steps, mean 1.08 ps | 2 | 27.2, 31.1, 34.9 | 3 |
  | the same mean, equal up and down | 0 | 29.8, 29.8 | 6 |
  | drawn steps scaled to the schematic's mean, 2.13 ps | 8 (at most 20.8) | | 0 |
  | drawn steps, the feed's noise removed | 4 | 27.2, 36.2 | 2 |

  A slewing bang-bang loop loses about two proportional steps of frequency error a swing, and the integral adds back
  about twice its ramp over the loop's delay (alpha D, 4.5 cycles) at each turn. At N = 8 one integral LSB moves the
  phase 2.5 to 2.9 times as fast as at N = 16, so at kp 3 (beta 1.1 ps) and ki 0 (alpha 0.20 ps a cycle at ff, 0.27
  with the unit at a twelfth of a band step) beta barely exceeds alpha D, and the swings the acquisition leaves (a
  crossing slope of 13 ps a cycle at tt on the twelfth set) take tens of us to die. Attempts, on the sets with the
  unit at a twelfth of a band step (the E3 ratio), tt and ff, eight seeds each, N = 8, kp 3:
  1. tracking's ki over 2**fine, halved from N = 14 and quartered at 9 and 8 (two guard bits in the integral), the
     acquisition as it was: 5 of 8 within 25 us at each corner, the others late (to 37.5 us), where the unchanged
     logic left 1 (tt) and 3 (ff) seeds without lock;
  2. the same scaling in every acquisition gear (ff only, both unit ratios, kp 3 and 5): no seed locked, because a
     quartered integral in the boosted gears has a time constant of 192 cycles against 48-cycle gears;
  3. the scaling only in the gears where the boost is zero: tt 8 of 8 within 22.1 us, ff 6 of 8 (29.8, 33.6);
  4. as 3, with the last gear keeping kp 7 (the acquisition step) until lock: 16 of 16 within 24.7 us (ff 19.5 to
     24.7, tt 18.3 to 20.8). Kept.
  Raising only kp did not do it (ff, unchanged logic: kp 5 and 6 each 7 of 8 within 25 us on the drawn set, 4 and 5
  of 8 with the unit at a twelfth of a band step). The ratio rule keeps the integral's phase ramp within 0.5 to 1.2
  times that at N = 16 at every ratio and corner. On the same 39 cases the old logic missed one or two checks
  depending on the order the cases ran in (disable_with_gate_open, and reference_loss_low_6_n8 when run in one
  process), the new one none. Over more seeds on the sets with the twelfth unit (kp 3), the kept logic locked N = 8 in
  48 of 48 cold starts within 24.7 us (16 seeds a corner; 18.3 us in 12, then 19.5, 20.8, 22.1, 23.4 and 24.7 us, whole
  lock windows late; 48 of 48 within 24.7 us again with the kp fix below) and N = 9 to 16 in 96 of 96 within 22.1 us (4 seeds a ratio and corner). Judging lock from the
  first gear without boost as well (one gear earlier) moved the spread rather than the tail (at most 25.0 us) and was
  not kept. The N = 8 tail at ff stays close to the 25 us limit: on the twelfth-unit ff set 2 of 60 further seeds took
  25.9 us (kp 5 and kp 3, the latter one of 48), against none of 48 at ss; the late seeds ring after the boosted gears,
  which leave a frequency error of about 10 ps a cycle at N = 8 (one kp 7 step is 2.4 ps). The row cold_lock takes the
  worst of 16 runs a corner, so at ff it misses on roughly one run in twelve on these sets. Scaling the integral
  from the last boosted gear on (boost 1) as well, to shrink that error, made it worse on the same 48 seeds (11 late,
  to 38.7 us), and from the boost of 3 on worse still (13 without lock): the boosted gears need their whole steps to
  take out the search's residual. With prop_pulse rebuilt (cascoded units; kp 3 at 1.65 / 1.75 ps up / down at tt) and
  the parameter sets rewritten by `signoff sim` model on this tree at each corner, N = 8 locked in 48 of 48 cold
  starts within 20.8 us (16 seeds a corner, kp 2 and kp 3 alike, since kp 7 holds until lock), and the logic's 39
  cases passed with no failed check (cold lock at most 20.81 us, lor within 3.85 periods, relock at most 5.79 us).
- In those runs kp took the register's value for the one cycle between the loop's start and acquisition's, and the
  same after the reference returned. kp now takes the acquisition step from that cycle (pundex_loop_control_tb checks
  that kp is 0 or 7 from the start to the first lock).

### Pull-in from any phase (E2)

- The cocotb bench's phase cases (tests/cocotb/test_phases.py): a cold start delays the divider's release after the
  band search by less than a reference period, so that fb's first edge falls k / 16 of a period after a reference
  rise (the plant's start_phase); a relock case locks once and then loses the reference and brings it back moved by
  k / 16 of a period against fb, for each k in turn. The full set, k = 0 to 15 at N = 8 and 16 over four seeds (128
  cold starts and 128 relocks a parameter set), is `make phases`; the model suite in CI runs every fourth k (0, 4, 8,
  12) at both N over four seeds, a rule fixed before any run. One cold start costs 1.0 CPU-s and one relock 0.33 CPU-s
  (run.py --suite phases on the tt set, this machine); the full set takes about 3.3 CPU-minutes a set, so it stays
  outside CI.
- First full run (make phases on tests/cases' sets; model plant, RTL): at ss, N = 16, fb 8 to 10 sixteenths late
  (10 to 12.5 ns), 4 seeds locked late (34.89 us) and 8 did not lock within 40 us; tt and ff locked every cold start
  within 20.81 and 22.09 us. The trace (fb 11.0 ns late): the first gear's boost pulled the phase in within 33
  cycles, but its integral (ki 6) had risen about 8 units with the one-way decisions meanwhile, and that error, a
  phase pull-in counted as frequency, was more than the weaker gears after it could take out: the phase swung
  between -7.6 and +5.4 ns over about 25 us. The restart on a reference edge leaves only a few ck periods, so a
  natural start never met this.
- Fix, first attempt: a cold acquisition's first gear holds the integral and its timer until the decision first
  flips (at most 255 cycles), so the boost alone (12 units, more than the search's residual of at most about 9) pulls
  the phase in. No change at ss (p08 27.23 to 29.79 us, p09 and p10 no lock): the decision held from before the
  loop's start differed from the first new one and counted as the flip at once (the word rose a quarter unit a cycle
  from the start in the trace). Second attempt, kept: a flip counts only from the fourth cycle, once the first
  decisions have come through the detector and the synchroniser (pundex_loop_control_tb starts a pull-in with the
  held decision opposite to the new ones, and fails on the first attempt's logic).
- With it (make phases, this tree with the search's first count 100 reference cycles after bias_ok, the slew gear
  off; model plant, RTL, four seeds; worst over the seeds with the phase in sixteenths, and the best case):

  | set | N = 8 cold lock | N = 16 cold lock | N = 8 relock (return) | N = 16 relock (return) |
  |---|---|---|---|---|
  | tt_027C_1v80 | 24.09 us (10), best 20.03 | 20.79 us (10), best 20.09 | 7.89 us (9), best 4.89 | 5.87 us (0), best 4.37 |
  | ss_105C_1v71 | 24.15 us (9), best 20.15 | 21.73 us (11), best 20.09 | 5.59 us (14), best 4.85 | 6.07 us (0), best 4.29 |
  | ff_n40C_1v89 | 24.11 us (13), best 20.05 | 21.11 us (10), best 20.05 | 7.67 us (6), best 5.05 | 5.51 us (0), best 4.39 |

  Every cold start locked within 25 us (spread over one phase's seeds at most 3.84 us: whole lock windows), but
  with 0.85 us to spare at N = 8; before the search's first count waited 100 reference cycles (16 then) the same
  set's worst was 21.15 / 21.29 / 22.63 us. Every relock came within 7.89 us (best 4.29 us) against the 5 us
  stretch row: a relock waits for two balanced 64-cycle lock windows (2.56 us) after its gears, so it cannot come
  much under 5 us. lor came within 3.37 periods throughout. CPU: 198.6 / 192.4 / 201.8 s (tt / ss / ff sets).
- The model suite with the CI subset (run.py --suite model on the committed ff set, this tree) took 84.5 CPU-s
  against about 21 before (the whole model bench, about 6 CPU-minutes a corner, grows by about a minute) and
  printed cold_lock_us 23.93, cold_lock_phases_us 23.93, relock_us 5.432 (the phase relocks), lor_periods 2.872.
- The pull-in's hold also runs in the loop bench's settling run, which goes through the logic's gears on
  transistors: at tt (`signoff sim` loop, schematic, this tree before main's latest loop-bench changes were merged)
  its first gear took 1.10 us against 0.96 for the others, and every row was met (model_match 15.13 %, lock_hold
  3.72 ps, lock_skew 24.13 ps), 2100 CPU-s. ss and ff were not run.
- logic_tb on the merged tree (`signoff sim` logic_tb): 39 cases, no failed check, cold lock at most 23.05 us,
  lor within 3.67 periods, relock at most 5.73 us, 96.3 CPU-s.
- On the parameter sets regenerated on the high_po bias_gen (tests/cases), make phases missed at ff: worst cold lock
  23.35 / 22.89 / 26.71 us (tt / ss / ff), the ff misses at N = 8 (fb 10 / 16 late 26.71 us, 7 / 16 26.63 us), in
  steps of one 64-cycle lock window (1.28 us). Repeated on this tree (run.py --suite phases on the ff set, model plant,
  RTL): the same 26.71 us, relock 9.01 us, lor 3.373 periods, 122.9 CPU-s.
- Cause. One integral unit moves fb 57 / 45 / 68 ps a reference cycle at N = 8 and 21 / 15 / 27 ps at N = 16 (tt / ss /
  ff sets, from the sets' DCO tables), against kp 7's 3.7 to 3.8 ps. The last boosted gear (boost 1, ki 3) ran 48
  cycles, one and a half of its integral's time constants (boost / ki, 32 cycles), and ended on its timer, so at
  N = 8 it left fb anywhere in the boost's limit cycle (+-200 to 300 ps) and the integral still short of the boost's
  share of the frequency. In the slowest ff start (fb 10 / 16, seed 326; the decision trace) the boost ended with fb
  500 ps early and 14 ps a cycle off (a fifth of a unit): the decisions ran one way for 160 cycles while kp 7 and the
  quartered ki of the unboosted gears turned it, fb reached 780 ps early, overshot to 260 ps late, and settled about
  7 us after the boost ended, so the lock detector's windows stayed unbalanced (up counts 22, 64, 24 in one such run)
  for five windows. The gears and the lock detector's vote counts were read from the RTL (cocotb monitor on gear,
  pull-in, integral and window counts). The lock detector's rule was left as it is.
- Attempts, each the phases suite (run.py --suite phases on the committed sets, 16 phases, N = 8 and 16, four seeds;
  model plant, RTL) on a copy of this tree with the change; worst cold lock:
  1. hold the integral and the gear's timer in the first unboosted gear until the decision flips (as the pull-in): tt
     39.97, ss 34.43 us, ff 8 starts without lock within 40 us. The integral's error at the boost's end exceeds kp's
     step at N = 8, so the decision never flipped and the hold ran its 255 cycles.
  2. the ratio's scaling of ki only from the last gear (the first unboosted gear in whole steps, 0.5 ps a cycle squared
     at ff N = 8): ff 38.19 us and 3 without lock, beyond kp's damping bound; halved there instead: ff 26.77 us.
  3. lock judged from the first unboosted gear: ff 26.95 us (the earliest lock 1 us sooner, the tail not).
  4. the last boosted gear 96 cycles (three time constants): tt 24.43, ss 24.89, ff 23.83 us; 80 cycles ff 24.55, 128
     cycles ff 26.85, 96 with attempt 2's halving ff 27.67, 96 with attempt 3 tt 24.75 / ss 23.93 / ff 24.11, 96 with
     the other gears at 36 cycles (the timed gears' 240 cycles kept) ff 25.49. The late starts left now began with fb
     still 300 to 400 ps off when the boost ended (ss fb 2 / 16, seed 618: 125 one-way cycles for kp to bring it in).
  5. 4 (96 cycles), and then the gear ends a loop delay after the decision next flips, where the boost's swing
     crosses the reference edge: ends 4 cycles after the flip ff 22.79, ss 22.65 us; 2 cycles ff 23.77 us.
  6. 5 with the other gears at 36 cycles, so the timed gears keep 240 cycles: tt 22.23, ss 21.93, ff 21.83 us. Kept
     (pundex_loop_control: GearCycles 36, LastBoostCycles 96, BoostEndCycles 4, 128 cycles at most for the gear).
- With it, make phases on this tree (model plant, RTL; worst over four seeds, with the phase in sixteenths; no failed
  check):

  | set | N = 8 cold lock | N = 16 cold lock | relock (return) | lor | CPU |
  |---|---|---|---|---|---|
  | tt_027C_1v80 | 22.23 us (11), best 20.11 | 21.07 us (10), best 20.13 | 8.11 us (N = 8, 10); N = 16 5.85 (15) | 3.372 periods | 115.0 s |
  | ss_105C_1v71 | 21.93 us (11), best 20.15 | 21.49 us (11), best 20.17 | 6.59 us (N = 8, 13); N = 16 6.11 (0) | 3.370 periods | 116.8 s |
  | ff_n40C_1v89 | 21.83 us (11), best 20.11 | 21.11 us (10), best 20.15 | 8.23 us (N = 8, 14); N = 16 5.55 (15) | 3.373 periods | 112.8 s |

  Every cold start at ff N = 8 locked within 20.11 to 21.83 us, against 20.03 to 26.71 before; the worst corner's
  worst (tt, 22.23 us) leaves 2.77 us. The relock logic is unchanged (its gears run on RelockGearCycles and flips); its worst moves
  with the timing of the cold lock before it (5.83 / 6.09 / 9.01 us before) and stays above the 5 us stretch goal. pundex_loop_control_tb checks the gears' lengths
  (36, 96 then 4 cycles after the next flip, 128 without a flip) and fails on the former logic. logic_tb (`signoff sim`
  logic_tb, this tree): 39 cases, no failed check, cold lock at most 21.63 us, lor within 3.93 periods, relock at most
  5.75 us, 54.6 CPU-s; logic_reset met (0 unknown outputs); make rtl-test and make rtl-synth pass.
- The model suite with the CI subset (run.py --suite model on the committed sets, this tree; the model bench itself,
  which characterises its own sets first, was not run): cold_lock_phases_us 21.95 / 21.85 / 21.73, relock_us 6.472 /
  7.912 / 7.452, lor_periods 2.871 / 2.870 / 2.872 (tt / ss / ff), 53.7 / 56.2 / 54.1 CPU-s, no failed check.
- The loop bench's settling run goes through these gears on transistors; its record length counts the timed gears as
  5 x 48 cycles. They are now 4 x 36 + 96 = 240 cycles plus the wait for a flip and 4 cycles (at least 5, at most
  32). The loop bench was not run on this logic.

### The search's residual against the pull-in's reach (a design failure, mended)

- What failed. The acquisition was sized for a search residual of at most three quarters of a band step (9 units):
  the pull-in's boost of 12 units, with the integral held, brings fb in only while the boost exceeds the residual.
  The search could leave more. A trial band was kept while its count read at most 16 N + 2 (SearchOffset 2), and a
  count reads its true value rounded up or down by the window's phase against ck_sd, so a kept band lay up to 3
  counts above the target: 1.2 band steps at ss, N = 16 (2.38 counts a step, 5.06 units a count). And at ff, 105 C,
  1.89 V the 400 MHz target lay below band 0's mid-code (434.3 MHz on the parameter set characterised there, 17
  base cells), so the search ended on band 0 with the lock point 20 to 28 units below mid-code.
- Why the benches passed. The model suite ran at the three corners only, ff at -40 C, where band 0's mid-code is
  352.5 MHz. The plant drew the ring's phase against the reference the same in every case, and each set places its
  bands at one spot against 16 N: on the committed ss set no band lay 2 to 3 counts above 16 N (band 53 at +3.47).
- The bench that shows it. The plant takes search_phase (the divider's release for the search delayed by a share of
  ck_sd's period, four ring cycles, so each window's count rounds as with the ring at that phase) and band_shift
  (every band a share of a band step lower, as the bands slide past the target over temperature and between the
  corners). The model suite's search sweep runs eighths of ck_sd's period by quarters of a band step at N = 8 and 16,
  each point once (64 cases, about 40 CPU-s a set), prints cold_lock_search_us and records each case's residual;
  `make phases` runs sixteenths by eighths. Rows cold_lock_search (every corner) and cold_lock_ff_105C (the model
  bench with every block characterised at ff, 105 C, 1.89 V). On the committed sets before the mend: 22.51 / 25.23 /
  21.69 us (tt / ss / ff); the full sweep at ss left 7 of 16 count phases unlocked within 40 us at 13.0 units below
  mid-code, and took 25.1 us at 11.5 units and 24.6 us at 10.0; at ff 105 C no N = 8 cold start locked within 40 us.
- Cause, measured. A decision trace (ss set, N = 16, bands 6 / 8 of a step lower, residual -8.5 units, fb 7.4 ns
  early at the start): with the integral held, fb came in at 58 ps a cycle, the boost less the residual (3.5 units
  of 16.5 ps a cycle each), and the pull-in took 2.7 us; with a residual of +3.5 units the same start came in within
  0.5 us. The pull-in's time is the start's phase over the boost less the residual, and it grows without bound as
  the residual nears the boost.
- Attempts. Each the full sweep (16 count phases by 8 band shifts, N = 8 and 16, one run a point; run.py --suite
  phases on a copy of the tree) on the committed sets and the ff 105 C set, each with its base current 3 band LSBs
  lower (14 cells, emulated in the sets); worst cold lock:
  1. SearchOffset 1 alone: 23.11 us (ff 105 C, band 0's judging window), ss 22.85 us at -8.5 units; by the
     SearchOffset 2 runs a residual of 10 units, which 1 still allows, takes 24.6 us.
  2. 1 and the timed gears 48 cycles: 24.05 us, every start about 0.9 us later.
  3. 1 and AcquireKi 7 (the gears' integral twice as fast): ss 22.83 us at -8.5 units, no gain: the pull-in, not
     the gears, takes the time.
  4. SearchOffset 2 and gears of 48 cycles: tt 25.27 us at -10.3 units.
  5. SearchOffset 1 and a boost of 24 in every gear (AcquireKi 7, a sixth gear): 22.27 to 23.83 us; with fb started
     7 / 16 or 9 / 16 of a period late, 24.09 us (ff 105 C, band 0's judging window). With SearchOffset 2 instead:
     at most 23.49 us, residuals to -14.5 units; every start takes the sixth gear's 0.72 us.
  6. SearchOffset 1 and a pull-in boost of 24, the gears as they were: 21.61 to 23.05 us, with fb 7 / 16 or 9 / 16
     late at most 23.39 us (ff 105 C, band 0's judging window); bands 0.62 to 0.67 of a step lower at ss (residual to
     -9.7 units, the worst that SearchOffset 1 allows at ss being about -10) at most 21.77 us. 3 on top of it: no gain.
     Kept.
- The circuit. With 17 base cells band 0 at mid-code ran 434.3 MHz at ff 105 C, so 400 MHz was out of the search's
  reach whatever the logic; the search then ends on band 0 through its judging window at integral 0 (1.56 us more).
  dac_band's base is 13 cells: band 0 at mid-code 376.5 MHz and band 1 391.0 MHz at ff 105 C (model bench there), so
  400 MHz lies between bands 1 and 2. The top: range_high 881.85 MHz at ss and range_high_floor_ss_n40C 827.75 MHz
  (`signoff sim` dco_range and dco_top_tb); range_low 198.2 to 201.3 MHz. Band 0 below about 17 units now draws
  less than the ring table's first point (200 uA) at ss and tt (167 and 190 uA at integral 0), where the model has no
  frequency and the plant stops on such a code; no case reaches it (the slow-reference cases run on the ff set, 206
  uA). A first point at 150 uA failed at ff -40 C: the ring gave one output crossing after 10 ns in the ring deck.
- The mend (pundex_band SearchOffset 1; pundex_loop_control PullBoost 24; dac_band 13 base cells): a kept band lies
  less than 2 counts above 16 N and the one above it more than 1, within about 0.85 of a band step either way (10
  units at ss, N = 16), and the pull-in comes in at 14 units' rate or more. pundex_band_tb checks the kept band's
  count at mid-code against 16 N + 2 and the next band's against 16 N + 1; pundex_loop_control_tb the pull-in's 24
  and the first gear's 12. The loop bench's settling run switches 28 units each side of the lock point (16 before)
  for the pull-in's boost.
- With it (this release's CI run, `.ci/run` on a fresh clone): cold_lock_search 21.55 / 21.63 / 21.59 us,
  cold_lock 21.65 / 21.63 / 21.67 us (tt / ss / ff) and cold_lock_ff_105C 21.65 us; relock 7.49 / 6.41 / 5.57 us
  (stretch, missed); range_low 201.3 / 200.9 / 198.2 MHz, range_high 1026.2 / 881.9 / 1195.2 MHz,
  range_high_floor_ss_n40C 827.8 MHz; dco_drift and dco_supply unchanged to the last digit (0.650 / 1.160 / 1.000 band
  steps; 0.615 / 0.768 / 0.601 % per 100 mV), since the lock codes draw the same number of identical cells (13 base
  and 44 band cells at tt against 17 and 40). The loop bench met every row it met before; model_match read 15.0 /
  12.2 / 24.6 % (6.2 / 13.3 / 20.6 on 17 cells; ff stays on signoff/pending, cause not measured). `make phases` on
  the regenerated sets: cold starts over 16 start phases 21.71 / 21.69 / 21.77 us, the full search sweep 21.65 /
  21.63 / 21.65 us, no case unlocked, relock 8.57 / 7.35 / 7.69 us, lor 3.372 periods. logic_tb: 39 cases, no failed
  check. CPU of the test command 151.7 and, on the final commit (documents only after it), 137.6 CPU-minutes (147.0
  before): the model bench runs a fourth time at ff 105 C.
- Not run: the model at ss -40 C (its characterisation stops there, review-drift-ss), so the residual against the
  reach at that crossing rests on the sweep at the three corners; `make drift` and the crossing runs other than
  dco_headroom at A on 13 base cells.

### Loss of reference before the loop runs (a design failure, mended)

- What failed. A reference that stopped in the 100-cycle bias wait or in the four align cycles, or was absent when
  en rose, was never flagged: lor, lock and cal_fail all stayed low for as long as it stayed away. Stopped in a
  search step or in lock, lor came within 1.9 to 3.3 periods.
- Why the benches passed. The logic's cocotb cases stopped the reference only in each search step and in lock.
- The bench that shows it. test_start_loss (logic suite): stopped 0.6 us into the bias wait and 1.5 cycles into
  align, and absent at en, on the tt, ss and ff sets, N = 8 and 16, high and low (36 cases), each against 8 periods
  (from the last edge, or from the ring's start when there was none), then a lock once the reference returns. Rows
  lor_start and lor_absent. On the logic and plant as they were, all 36 missed their lor check and passed the rest.
- Cause. pundex_lor samples on ck_sd; pundex_seq holds div_rst_n low from the gate state through the bias wait and
  again in align, and div_prog cleared its /4 with the rest of the divider, so ck_sd stood still there. The
  sequencer, clocked by the reference, waits in that state while the reference is away; with none at en it stays in
  reset with the divider held.
- Why the logic alone cannot mend it. Align must hold the divider in reset until a reference edge releases it, so
  that fb restarts within one ck period of the reference (C1). While it is held, every clock the logic has stands
  (the reference's, and clk_div and ck_sd from the held divider; pclk need not run), so a reference that stops
  within the hold leaves no clock to time its absence, however short the hold; releasing the divider through the
  bias wait would still leave that window at each restart. The watchdog's clock must come from the divider (the
  specification), so the part of the divider that clocks it must not stop in the divider's reset.
- The mend. div_prog's /4 (a two-stage Johnson ring, which has no parasitic state) takes no reset: ck_sd runs
  whenever ck does, and the watchdog, armed by en through its synchroniser on ck_sd, watches from the ring's start
  in every state. fb and clk_div still stand in reset and restart on the reference edge as before. The logic needs no
  change: the modulator's reset already leaves through its own synchroniser on ck_sd, so it releases cleanly against
  a running ck_sd. A stop in the bias wait or in align now raises lor, and the sequence waits where it stands and
  goes on when the reference returns; with no reference at en lor rises once the ring runs (bias_ok), the
  watchdog's 18-sample limit of a start with no gap known. The plant follows div_prog: ck_sd starts with the ring and
  is not touched by the divider's reset, and search_phase now sets ck_sd's edges back against the ring's start
  (where it delayed the divider's release), the same sweep of the count's phase.
- Checks. div_tb holds rst_n low over 25 ns at 800 MHz: 5 ck_sd rises at each corner, no fb or clk_div edge (row
  divider_ck_sd_in_reset); its other figures are unchanged (power 602.13 against 602.04 uW at tt). A planted copy
  with the /4 on the reset again (tests/faults/div_sd_reset.patch) fails that row. The 36 cases: lor within 3.68
  periods of the last edge in the bias wait and in align, and 5.45 / 6.15 / 6.98 periods (ff / tt / ss) of the
  ring's start with none at en (band 32 at mid-code, 772 / 687 / 608 MHz); the 39 cases before them and the model
  suites at every corner pass (`run.py`, this tree). `make phases` on this tree: cold starts over 16 start phases
  21.94 / 22.03 / 21.73 us (tt / ss / ff), the full search sweep 21.69 / 21.65 / 21.69 us, no case unlocked, relock
  8.17 / 6.27 / 6.63 us, lor 3.515 periods.
- The loop bench's decks release rst_n 4 ns after their start, and ck_sd now runs from the start, so the codes'
  first updates and the preset's hand-over fall at other times than before; ck_sd's place at the first compared
  edge is the same (1 DCO edge after fb at tt, both trees). Measured at tt (`signoff sim` loop on this tree and on
  the tree before): start offset 0.080 against 0.136 MHz, decision offset +1.91 against -1.97 ps, model_match 18.34
  against 14.96 %, lock_skew 27.4 against 29.5 ps, spur -53.4 against -56.1 dBc, power 5.055 against 5.053 mW, the
  settling run's start error 399.6 against 439.8 ps and its held skew 6.79 against 5.98 ps. At ss model_match reads
  12.12 % (12.22 in the last CI run), at ff 26.56 % (24.62, still on signoff/pending with lock_sign_corners, whose
  last dn step at ff reads -0.083 mV against a quiet -0.091).
- The first CI run of the mend stopped the loop bench at ff: the transistor run's logic wrapper wrote its state at
  a ck_sd edge at time 0, before the reset had reached its registers, and the trace reader refuses unknown bits.
  ck_sd now runs from the deck's start; the wrapper writes no state while rst_n is low.
- This release's CI run (`.ci/run` on a fresh clone of the tree with the mend and the wrapper's fix): exit 0, 76 of
  87 items passed and the 11 that failed all on signoff/pending; lor_start 3.68 periods, lor_absent 6.98,
  lor_logic 6.98, 75 cases with no failed check, divider_ck_sd_in_reset 5 rises at each corner, the planted copy
  caught; cold_lock 21.94 / 21.63 / 21.65 us, cold_lock_search 21.55 / 21.63 / 21.65 us, cold_lock_ff_105C 21.71 us,
  relock 7.43 / 6.15 / 5.45 us (stretch, missed), model lor 3.02 / 2.87 / 2.87 periods; model_match 18.3 / 12.1 /
  26.6 %. CPU of the test command 187.0 CPU-minutes (38.7 minutes of wall time) against 154.7 on the run before
  it, whose loop bench stopped at ff: the benches that both runs finished took a median 14 % more CPU in the later
  one on the same code, the rest is the loop bench at ff (35.0 CPU-minutes), the cases and div_tb's reset run
  (about 1.5 CPU-minutes over the three corners). A third run, on the final commit (comments, a printed name and
  documents changed after the second), printed every figure the same in 158.9 CPU-minutes and 35.3 minutes.
- Not modelled: the ring's first cycles after bias_ok, while the DAC gates still slew, run slower than the plant's
  settled ring, so lor with none at en comes later than the plant's figure on transistors; no transistor bench runs
  the ring's start with the divider.

### Slew gear for supply ramps (D6)

- A 5 % supply ramp over 10 us moves the DCO at fixed codes 0.9 % at the plan's 1 % per 100 mV: 0.36 ps a cycle
  squared of phase at N = 16, against 0.08 for tracking's ki 0 (0.93 at today's 2.6 % per 100 mV at tt). The
  integral alone falls 120 to 270 ns behind (supply_ramp bench, model). pundex_loop_control has a slew gear for
  this, an acquisition gear re-entered in tracking when the decisions run one way; it is built with SlewKi 0 (off)
  in pundex_logic, for the reasons below, and runs on in the supply suite (`make supply`) and its unit test.
- First attempt (model, model.loop.run_tracking at tt and ff, four seeds): ki up one gear for each run of 16 equal
  decisions, to ki + 6, one gear back each 64 cycles, kp unchanged. Self-excited in lock at N = 16 (in the gear 24 %
  of the lock before the ramp, skew 590 ps rms) and 37 ns behind in the ramp: above ki 1 at kp 1 the loop is
  undamped, since kp's step must exceed the phase ramp that the integral builds over the loop's delay of about 4.5
  cycles.
- Second attempt, the gear kept: kp the acquisition's (7, 3.7 ps at tt) and ki + 3 (0.64 ps a cycle squared at
  N = 16; the ratio's scaling at most a halving, so ki + 3 over 2 at N = 8 and 9), entered on a run of 8 decisions
  each equal to the one before, left 128 cycles after the last run. Swept over ki + 2 / 3 / 4, runs of 6 / 8 / 12 /
  16 / 24 and holds of 128 / 256 / 512 (tt and ff sets, 1 and 2.6 %): ki + 4 breaks the damping at N = 16 (548 ps
  rms in lock at tt), ki + 2 is too slow (5.8 to 7.1 ns at 1 %), and runs of 16 or 24 react too late (142 and
  305 ps at N = 16, 438 and 654 ps at N = 8, at 1 % at tt). At 2.6 % every variant loses the ramp (13.5 ns at N = 8,
  60 ns at N = 16, tt).
- Its entry. Entered anywhere in tracking, it slowed N = 8 relocks (make phases with the gear on: no relock within
  40 us after some return phases in 2 of 4 seeds at tt and 4 of 4 at ff, and tcode moved after kp had fallen to 0
  with lor high in three relocks, ss and ff), since it took the loop's settling after a relock for a ramp. Entered
  only while lock was high (or while already in the gear), the worst relock was 7.57 us at tt but 30.85 us at ff
  with one tcode check failing, and in the cocotb ramp at N = 16 and 1 % lock fell by the balance rule below, the
  gear could not come back, and the skew reached 13.5 ns. Kept: entered once the loop has locked since its last acquisition, and again after lock
  has fallen; the relocks then match the gear off (phase relocks over 16 returns, both N, four seeds: worst 6.49 /
  7.51 / 5.65 us at tt / ss / ff, no failed check), and pundex_loop_control_tb checks that it waits for lock after
  a relock and re-enters after lock falls.
- It is built off (pundex_logic's SlewKi 0) because no run length both reacts within the ramp's first 10 to 15
  cycles and ignores the tracking loop's own noise: in lock at N = 16 (kp 1, ki 0, loop gain about 0.2) runs of 8
  equal decisions come 21 to 24 times in 1000 cycles at every corner, of 16 2.7 to 4.3 times and of 24 0.2 to 0.6
  times (longest 33 to 38; model, 20000 cycles, four seeds). A gear fast enough for the ramp is in 73 to 89 % of
  the lock at N = 16 (model), so the loop would track at kp 7 and ki 3 most of the time, whose loop gain (0.72 to
  0.94 in the sweep) misses the 0.35 bound, and the jitter, loop gain and bandwidth rows, read from the model
  without the gear, would no longer describe it. Turning it on needs those rows with the gear in the model.
- A ramp the gear follows still leaves the decisions one-sided: an integral of alpha tracking a ramp of a needs
  (1 + a / alpha) / 2 of up votes, 0.78 at 1 % and N = 16 (50 of 64), beyond the lock detector's 32 +- 16, so lock
  falls after four windows however small the skew (cocotb, tt, N = 16, rising at 1 %, before main's longer bias
  wait was merged: skew 11.8 ps, lock fell at 5.7 us). Holding lock needs alpha of twice the ramp, 0.72, at the damping bound of kp 7 (3.7 ps over 4.5 cycles,
  about 0.8). With the kept entry rule the gear goes on after lock has fallen, so the skew holds though lock may
  not (N = 16 at 1 %, cocotb on the merged tree: 26.3 ps with lock lost falling, 16.3 ps with lock held rising).

- Re-entry at the measured sensitivity. The row dco_supply on this tree reads 0.565 / 0.784 / 0.562 % per 100 mV
  (tt / ss / ff; `signoff sim` dco_fixed_codes, schematic feed, extracted dco_core), against the 0.54 / 0.68 / 0.55
  recorded under "Temperature and supply" on an earlier tree; tests/cases/dco_supply.toml carries this tree's
  figures to the supply ramp. A 5 % ramp over 10 us then drives the phase at 0.203 / 0.268 / 0.212 ps a cycle
  squared, against a tracking integral (ki 0) of 0.080 / 0.060 / 0.108 at N = 16 and 0.056 / 0.044 / 0.067 at
  N = 8, and a gear (ki + 3) of 0.642 / 0.483 / 0.866 at N = 16 and 0.890 / 0.709 / 1.076 at N = 8 (one LSB's
  frequency step at the lock codes of the committed sets).
- The first gear at these sensitivities (runs of 8, left 128 cycles after the last run; model, model/supply.py's
  ramps on the committed sets, four seeds, both directions): ramps within 75.4 ps, but lock lost in all 8 at ss
  N = 16, and in the gear 71.2 / 75.1 / 81.2 % of a quiet lock at N = 16 (tt / ss / ff). Besides the tracking loop's
  own runs of 8, the gear's limit cycle (kp 7 against ki + 3) makes runs of 8 itself, so once in it seldom left.
  The exit is now on balance: at the end of each 64-cycle window from the entry, an up count within 4 of 32 (the
  integral moved no more than tracking's could, ki + 3 being 8 times ki) leaves it.
- Entry attempts with that exit (same runs; skew worst over the seeds and directions at the measured
  sensitivity, N = 8 and 16 at tt / ss / ff, lock losses of 8 where any; in the gear, the share of a quiet lock
  at N = 16 over 5000 cycles of each of 8 members; rows 1 to 6 ran tt at 0.54 %):

  | entry | N = 8 skew (ps) | N = 16 skew (ps) | quiet lock in the gear, N = 16 |
  |---|---|---|---|
  | 1. runs of 16 | 78.0 / 91.0 / 81.3 | 62.1 / 94.7 (7 losses) / 82.1 | 14.3 / 17.9 / 20.8 % |
  | 2. runs of 20 | 92.7 / 110.1 / 107.8 | 73.5 / 139.7 (7) / 89.9 | 4.3 / 8.0 / 16.3 % |
  | 3. runs of 24 | 113.1 / 144.3 / 121.8 | 88.1 / 170.3 (8) / 97.7 | 2.1 / 2.7 / 5.0 % |
  | 4. runs of 32 | 163.5 / 214.3 / 184.5 | 122.8 / 274.5 (8) / 141.1 | 0 / 0 / 1.1 % |
  | 5. a leaky count (c +- 16, less c over 2**4, level 14 x 16) | 278.4 / 517.2 / 296.5 | 301.9 / 976.3 (4) / 2616.8 | 0 / 0 / 0 % |
  | 6. runs of 24, ki + 6 for the gear's first cycle | 113.1 / 144.3 / 121.8 | 88.1 / 134.1 (7) / 154.8 | 2.1 / 2.1 / 6.1 % |
  | 7. runs of 16 at N = 8 and 9, 24 above | 105.9 / 80.7 / 88.1 | 100.5 / 165.2 (8) / 161.7 | 2.1 / 2.7 / 5.0 % |
  | 8. as 7, two balanced windows to leave | 105.9 / 80.7 / 82.9 | 100.5 / 161.6 (8) / 109.4 | 5.3 / 5.7 / 4.9 % |
  | 9. as 7, each decision against the run taking two back (kept) | 64.0 / 66.3 / 96.4 | 96.4 / 132.1 (8) / 104.2 | 3.2 / 4.1 / 6.1 % |
  | 10. as 9, three back | 71.1 / 72.7 / 75.8 | 96.4 / 155.9 (8) / 104.2 | 3.2 / 3.6 / 7.1 % |
  | 11. as 9, two balanced windows to leave | 64.0 / 66.3 / 72.1 | 96.4 / 171.6 (8) / 104.2 | 7.5 / 10.3 / 7.5 % |
  | 12. as 9, 20 at N = 16, the first window 16 cycles, within 2 of half | 64.0 / 66.3 / 87.2 | 79.6 / 106.2 (8) / 80.5 | 2.6 / 4.4 / 7.7 % |
  | 13. as 12, the first window 32 cycles, within 4 | 64.0 / 66.3 / 106.1 | 77.6 / 106.3 (8) / 103.1 | 6.0 / 7.4 / 9.8 % |

  A leaky count reacts later than a run (5); a kick of the integral at the entry (6) cannot help N = 8, whose peak
  comes before the entry, and with two cycles of it the gear excited itself at ff (457 ps, 46.7 % of a quiet lock
  in the gear). In 7 the ff N = 16 peak came from an exit in mid-ramp (the gear there is 4.1 times the ramp, so its
  windows lean only about 8 of 32 and one fell within 4) and a re-entry 24 decisions later; at tt N = 8 a noise
  decision broke the run a few cycles before its end and restarted it. Taking two back for a decision against
  the run (9) keeps the count through such a decision; both windows' and count's variants (8, 10, 11) moved the
  worst case between corners without removing it. A short first window (12, 13) lets a false entry leave sooner and
  so allows a shorter count at N = 16, but ss N = 16 still loses lock, and the gear disturbs the quiet lock it
  enters: the quiet members' own skew at ff N = 16 reached 65.0 ps (12) and 126.6 ps (13), against 48.6 ps with
  the kept rule and 22.6 ps with the gear off. At the sensitivities recorded before this tree (0.54 / 0.68 / 0.55 %)
  the kept rule holds lock in every ramp, within 60.6 / 57.2 / 85.8 ps at N = 8 and 85.2 / 126.4 / 71.2 ps at
  N = 16 (12: 78.4 / 103.6 / 90.1 ps at N = 16): ss N = 16 misses on the skew alone there.
- Kept (9): two counts, one a direction, each adding one for a decision its way and taking two for one the other
  way, never below 0; 24 enters the gear (16 at N = 8 and 9, where the ratio quarters tracking's ki and a quiet
  lock holds few runs); left at the end of a 64-cycle window within 4 of half. pundex_loop_control_tb checks a run
  of 20 (N = 16) and 12 (N = 8) without entry, entry after 24 and 16, entry on two runs of 16 with one decision
  between them, a window 16 beyond half holding it, and the exit once the decisions flip (it fails on the counts
  reset by a decision against them, and on entries of 16 or 10). The model's gear (model.loop.SlewGear) and the
  RTL's agree cycle for cycle on 19754 cycles of random decisions leaning one way and the other at N = 16 and at
  N = 8 (17 and 12 entries; a scratch bench of pundex_loop_control against SlewGear.advance, not committed).
- It stays built off (pundex_logic's SlewKi 0), for three measured causes:
  1. at ss N = 16 following the ramp needs (1 + 0.268 / 0.483) / 2 of up votes, 49.7 of 64, beyond the lock
     detector's 32 + 16, so lock falls after four windows however small the skew (lost in 8 of 8 in the model);
     holding lock there needs ki + 4 (0.97 ps a cycle squared), whose ramp over the loop's 4.5 cycles of delay
     (4.4 ps) exceeds kp 7's 3.6 / 3.8 ps steps (up / dn) at ss, and breaks the damping;
  2. at N = 16 the ramp's phase leaves while the count builds: about (a - alpha) (24 + 8)**2 / 2, 63 ps at tt and
     106 ps at ss before the loop's delay, so tt and ff reach 96.4 and 104.2 ps; a quiet lock at N = 16 (kp 1,
     ki 0, loop gain about 0.2) holds runs of 24 to 38 decisions from the DCO's low-frequency noise, so a count
     short enough for the ramp (16, row 1) spends 14 to 21 % of the lock in the gear;
  3. even at 24 the gear holds 3.2 / 4.1 / 6.1 % of a quiet lock at N = 16 (8.5 % at ff N = 8), where the jitter,
     loop-gain and bandwidth rows are read from the model without the gear.
  The logic's own ramps with it on (`make supply`: cocotb around the RTL with SlewKi 3 on the tt set, one seed a
  case): at tt's 0.565 % every ramp held lock, within 69.1 / 45.0 ps at N = 8 (falling / rising) and 26.8 /
  61.6 ps at N = 16; at 1 % N = 8 reached 175.9 / 136.2 ps and N = 16 lost lock at 5.68 us in both directions
  (91.0 / 97.8 ps). Before the kept entry (rule 7, runs) the same cases gave 86.4 / 187.3 ps at N = 8 and 27.5 /
  84.8 ps at N = 16 at 0.565 %.

## Logic bench

- Reading each output through the simulator cost about 20 us a signal an event. The bench's top packs every output
  into one word, and the plant applies the outputs it reads at the time of the edge that caused them.
- The first kp check asked for kp 0 in the period lor rose; kp reaches 0 in the third period, through the loop's
  synchroniser. The check now asks for kp 0 before the reference returns, held while lor is high.

- One seed is not a figure (D7): the same cold start rerun with other seeds moved from a pass to no lock at N = 8. The
  model suite now runs each cold start (N = 8, 9, 12, 16) and the reference loss over four seeds; cold_lock_us,
  lor_periods and relock_us are the worst over the cases and seeds, each printed with its spread (the widest over one
  case's seeds), and a case with fewer than four seeds, or a seed without its figure, fails the suite. Four seeds cost
  20.5 CPU-s at tt against 6.8 for one (run.py --suite model on the committed tt set). In the whole model bench on the
  rebuilt feed (`signoff sim` model, this tree, tt / ss / ff) the suite took 18.6 / 20.5 / 21.0 CPU-s of 201.5 /
  210.8 / 225.8, and printed cold_lock_us 22.09 / 22.09 / 20.81 (spread 3.84 us at tt), lor_periods 2.18 and relock_us
  5.49 / 5.43 / 5.45. The logic's 39 cases on the three parameter sets those runs wrote (the unit a twelfth of a band
  step) passed with no failed check: cold lock at most 22.09 us, lor within 4.08 periods, relock at most 5.97 us.
- The bench checks cal in every cold start: it rises with en (within the harness's 5 ns step) and falls after the last
  window of the search and before acquisition's first kp; a search that fails leaves it low.

## Loop model

- The charge kick into `xdco.xring.p1` made a floating node and "timestep too small", because a port net is named in
  its parent. The kicks go into `xdco.p1`.
- With kicks two cycles apart the impulse-sensitivity fit had too few edges, because the ring's common mode takes
  about 1.2 cycles to recover. Kicks are 3.38 cycles apart with a decaying term a kick in the fit, at 5 fC.
- Kick phases bunched at three values when their spacing came from a period 1.5 % off. The period comes from the
  dt_p deck's unpulsed core, and kicks are spaced by a golden-ratio fraction of it.
- dt_p read 5 % low with 10 ns between pulses, because vring's 2 ns pole had not settled. One pole is fitted a step
  and its settled value taken.
- At ss the detector deck missed its trial edge while the flops were still clearing (1.9 ns pulses): 5 ns between
  cycles.
- At ff the ring table did not reach band 63 at mid-code: it spans 200 to 1650 uA.
- A lock word taken at a fractional unit on a kink of the table drifted open-loop by 0.94 ps a cycle. The word comes
  from the mean period of the two neighbouring whole units, which the modulator mixes.
- With the ring's noise alone kp 3 gave a loop gain of 0.5 to 0.6 and 5.2 MHz of bandwidth at tt, and the default kp
  was first set to 1; the feed's noise, once measured, moved it back to 3 (see "Bias generator and DACs").
- The DCO's current feed dominated its noise: 290 pA/rtHz into vring at tt, -76 dBc/Hz at 1 MHz, 28 dB above the
  ring's own -104 dBc/Hz, and with it the model's loop could not hold lock at any corner. bias_gen's reference noise
  (a 67 kohm xhigh_po in a self-biased loop) reached vring at a current gain of about 90 with no capacitor on any
  bias line or DAC gate, and the DAC mirrors alone gave about -83 dBc/Hz. The band DAC's filters and the bias change (see "Bias generator and DACs")
  bring the feed's white part to -101.9 / -102.3 / -100.9 dBc/Hz at 1 MHz (tt / ss / ff) and the model holds lock at
  every corner, but the integral units' flicker leaves a 1/f corner of 7 to 18 MHz.
- The DCO speeds up 11.4 % from -40 to 105 C at fixed codes (800 to 891 MHz at N = 16), because at fixed current the
  ring is 7 % faster hot and the DAC currents rise 6 %. That is about 150 integral units, so every ramp of the R7 case
  (`make drift`) rails the integral at N = 8 and 16 and loses lock. The plan's 2 band steps of drift hold only with a
  bias whose temperature coefficient cancels the ring's, or with band hopping in the logic (band +-1 with the word
  moved by 16 units before a rail). Not built; on signoff/pending.
- dt_p was read from pulses at 12 and 23 ns, while the drawn sink mirror settles for about 100 ns after the ring
  starts, and kp 0 to 2 and 4 to 6 came from a line through kp 3 and 7 (review finding D5). Every kp is now
  simulated and no pulse comes before 150 ns. Ways tried on the drawn core at tt (the characterisation's own decks,
  914.7 uA, 1.37 ns pulses; CPU on this machine):
  1. eight pulsed cores, one a kp, and an unpulsed reference in one deck on one bias_gen and one pair of pulse
     buffers, pulses at 150 and 161 ns: every core read the same -0.003 ps, no step at all;
  2. as 1 with a bias_gen and pulse buffers for each core: kp 3 1.523 / 0.912 ps and kp 7 3.592 / 1.890 ps (up /
     dn), within 3 % of a core held at that kp and pulsed at 400 ns (1.535 / 0.889 and 3.600 / 1.882 ps), but
     482 s of CPU at tt and 480 s at ss (the whole model bench 10.5 minutes at ss against 8); with a 40 ps step
     limit the same deck read the dn steps 17 to 20 % lower (kp 7 3.470 / 1.559 ps) for 309 s;
  3. one core beside the reference, stepped through the kps in Gray order (one kp bit turned a slot), each kp
     set 10 ns before its pulses: kp 5's edges still moved 0.09 ps against the reference's before its pulses;
  4. as 3 with 30 ns after each kp turn: every kp reads, and up is within 4 % of a core held at its kp from the
     start and pulsed at 150 ns (kp 1, 3, 4, 5, 7), but dn is -7 to +32 % off it (kp 7 3.49 / 2.36 ps against
     3.61 / 1.79 and 3.60 / 1.88 at 400 ns): each earlier kp turn and dn pulse leaves the sink side moved;
  5. as 4 with the core's own edges before each pulse as the line (no reference core): kp 0's dn read 0.003 ps
     against 0.222 ps, because the core's period still drifts at 150 ns, common to both cores, and only a
     reference core takes it out.
  The bench keeps 4 (2 cores over 536 ns, 177 s of CPU at tt) for its CPU; held cores pulsed at 150 ns read
  within 5 % of 400 ns ones (kp 3 and 7 at tt), so each kp on a core of its own is the exact reading, and 4's dn
  steps carry the error above on this prop_pulse. At ss, 4 stopped with "timestep too small" at the up pulse
  after the first kp turn (202 ns), with the pulses moved by 0.137 ns, without KLU, with rshunt 1e12 and with the
  kp lines driven straight from their sources alike; gear integration ran through, but at tt it reads up 7 to
  14 % lower and dn 18 to 40 % higher than trap on the same deck, so the drawn prop_pulse's steps, dn above
  all, were at the mercy of the integration. The stop recurred on the redesigned prop_pulse (no floating
  node) at the same pulse, so it is the bench's: with 200 ps edges on the pulse and kp sources ahead of their
  kit-device buffers (50 ps before) the deck runs through at ss. On the drawn redesigned core (the model bench
  at tt, 200 ps edges) 4 reads kp 2 at 1.254 / 1.338 ps and kp 7 at 3.157 / 3.313 ps, against 1.270 / 1.342 and
  3.182 / 3.595 ps on a core held at that kp and pulsed at 150 ns: within 1.3 % at kp 2, and 0.8 % (up) and
  7.8 % (dn) low at kp 7, the slot after five kp turns. On the redesigned prop_pulse's schematic (in the schematic dco_core, tt, the characterisation's decks
  by hand) 4 reads kp 3, 4 and 7 at 2.648 / 2.565, 3.265 / 3.177 and 5.015 / 5.143 ps against 2.668 / 2.560,
  3.260 / 3.229 and 5.020 / 5.226 ps on cores held at those kps and pulsed at 150 ns: within 1.6 %, for 137 s
  of CPU. With 10 ns after each kp turn the same comparison is within 3.7 % (91 s), with 20 ns within 4.9 %
  (88 s): a few per cent is the reading's own scatter, and the bench keeps 30 ns.
  At ff on the drawn core, 4 refused kp 5: its edges moved 0.12 ps against the reference's before its pulses.
- Jitter, ninth attempt (model bench, `signoff sim` model, drawn core, kp 3, ki 1, dt_p from 4, four seeds): at
  tt 54.6 ps worst over the seeds and mismatch cases (nominal 46.7 ps mean, spread 13.9 ps), loop gain 0.026,
  bandwidth 0.20 MHz; ss and ff gave no figures (dt_p above). The feed's 1/f corner of 9.5 MHz set it.
- Jitter, tenth attempt (as the ninth, with the rebuilt dac_int, whose unit is a twelfth of a band step): the
  feed's noise at tt fell to -105.3 dBc/Hz at 1 MHz with a 456 kHz corner (-102.0 dBc/Hz and 9.5 MHz before),
  the band step over the unit reads 12.03, and the jitter is 2.90 ps (nominal 2.80 ps mean, spread 0.17 ps),
  the loop gain 0.285, the bandwidth 1.01 MHz, and with the DCO's noise 3 dB higher 5.19 ps. Nothing in the
  model assumes 16 units a band step: lock_codes, the period tables and the spur sweep take the measured band
  step and unit currents.
- The edges of two cores read from a 20 ps grid by straight lines between samples beat against each other by up to
  0.07 ps as the cores' edges part, by where each edge falls on the grid (kp 7's edges 0.12 ps peak to peak
  before its pulses in 4); a cubic through the four samples around each crossing leaves a smooth 0.05 ps drift.
- The tone method's bandwidth had no -3 dB point in the limit-cycle regime and measured the tones' own error when
  the loop was quiet (review finding D2), so the bench stopped at kp 4. The bandwidth is now the DCO noise's
  high-pass corner: one member of the ensemble carries the DCO's noise alone, the same noise sequence integrated
  open gives the free-running DCO, and the corner is the offset above which the closed loop's density stays
  within 3 dB of the free DCO's (10 log bins a decade, 10 kHz to 25 MHz). Where the loop does not hold the DCO's
  noise down at any offset read (kp 0 to 2, or ki 3 and 4 at tt on the drawn core's sets), the corner lies under
  10 kHz and the sweep takes it as such; the bench fails on it.
- Jitter, loop gain and bandwidth are read over four seeds (analysis.SEEDS); each row takes the worst over the
  seeds (and over the detector-offset and step-asymmetry cases for jitter), with the mean and the spread (largest
  less smallest) printed beside it. At kp 3 on the committed tt set the nominal jitter is 63.2 ps mean over the
  seeds with a spread of 22.2 ps (worst 76.7 ps), so one seed could read anywhere in that range.
- kp and ki by a sweep (`make kp-sweep`, model/sweep.py, on tests/cases/params_*.toml as regenerated by the model
  bench at each corner on the drawn core with the redesigned prop_pulse (its second version, source units that
  follow pb) and the rebuilt dac_int; model, four seeds). A pair is admitted when at every corner the loop gain (worst over the seeds) is within 0.35 and the
  bandwidth with the DCO's noise 5 dB lower (worst over the seeds) within 5 MHz; of those the least jitter at the
  worst corner is chosen: kp 1, ki 0 (3.8 ps at ff); on the first version of the redesigned prop_pulse the same
  sweep chose kp 2, ki 0 (3.1 ps at ff), whose steps were about 20 % smaller. Each cell gives the jitter row's figure (worst over the seeds
  and the mismatch cases; the nominal mean over the seeds +- half the spread), the loop gain, the bandwidth with
  the DCO 5 dB quieter, and the jitter with it 3 dB noisier. "under 0.01 MHz" is a loop that holds the DCO's noise
  down at no offset read (its jitter is in ns); ki 3 and 4 slew at nearly every kp; at ki 0 and 1, kp 2 and above
  hold loop gains over 0.35 at tt or ss.

  | kp | ki | tt_027C_1v80: jitter, gain, bandwidth at -5 dB, jitter at +3 dB | ss_105C_1v71: jitter, gain, bandwidth at -5 dB, jitter at +3 dB | ff_n40C_1v89: jitter, gain, bandwidth at -5 dB, jitter at +3 dB | admitted |
  |---|---|---|---|---|---|
  | 0 | 0 | 14.6 ps (10.5 +- 0.7), 0.041, 0.62 MHz, 24.7 ps | 9.0 ps (7.9 +- 0.9), 0.054, 0.58 MHz, 21.9 ps | 72.1 ps (38.3 +- 9.4), 0.014, 0.39 MHz, 140.7 ps | yes |
  | 0 | 1 | 1421.3 ps (1219.7 +- 139.4), 0.000, 0.05 MHz, 1416.5 ps | 63.2 ps (41.2 +- 5.4), 0.011, 0.29 MHz, 69.2 ps | 5100.5 ps (4141.1 +- 478.3), 0.000, 0.02 MHz, 5139.1 ps | yes |
  | 0 | 2 | 10198.5 ps (9526.3 +- 445.0), 0.000, under 0.01 MHz, 9642.1 ps | 6023.4 ps (5700.8 +- 243.9), 0.000, under 0.01 MHz, 5997.1 ps | 16348.2 ps (15599.5 +- 685.6), 0.000, under 0.01 MHz, 15909.9 ps | yes |
  | 0 | 3 | 26977.9 ps (26221.7 +- 492.8), 0.000, under 0.01 MHz, 26942.0 ps | 18951.8 ps (18376.7 +- 620.9), 0.000, under 0.01 MHz, 18471.4 ps | 38665.3 ps (37858.6 +- 610.2), 0.000, under 0.01 MHz, 39110.6 ps | yes |
  | 0 | 4 | 61614.2 ps (59546.4 +- 1097.3), 0.000, under 0.01 MHz, 61406.3 ps | 44552.8 ps (43345.2 +- 1080.8), 0.000, under 0.01 MHz, 44220.2 ps | 85746.5 ps (83847.7 +- 561.5), 0.000, under 0.01 MHz, 84380.8 ps | yes |
  | 1 | 0 | 2.8 ps (2.7 +- 0.1), 0.233, 1.59 MHz, 5.3 ps | 2.6 ps (2.6 +- 0.0), 0.248, 1.65 MHz, 5.1 ps | 3.8 ps (3.6 +- 0.1), 0.185, 0.96 MHz, 7.7 ps | yes |
  | 1 | 1 | 4.3 ps (4.0 +- 0.2), 0.177, 1.18 MHz, 9.0 ps | 3.5 ps (3.3 +- 0.1), 0.202, 1.19 MHz, 7.0 ps | 11.3 ps (8.6 +- 0.9), 0.097, 0.87 MHz, 31.3 ps | yes |
  | 1 | 2 | 2984.9 ps (2411.3 +- 181.8), 0.000, 0.04 MHz, 2784.0 ps | 23.1 ps (16.5 +- 2.2), 0.051, 0.59 MHz, 28.9 ps | 8822.3 ps (7829.9 +- 823.5), 0.000, 0.02 MHz, 7968.8 ps | yes |
  | 1 | 3 | 19794.5 ps (19243.0 +- 222.7), 0.000, under 0.01 MHz, 19082.9 ps | 11714.7 ps (11522.0 +- 158.6), 0.000, under 0.01 MHz, 11379.3 ps | 31119.6 ps (30280.2 +- 357.1), 0.000, under 0.01 MHz, 30540.9 ps | yes |
  | 1 | 4 | 54429.0 ps (53259.0 +- 921.1), 0.000, under 0.01 MHz, 53294.4 ps | 37850.6 ps (36869.1 +- 736.1), 0.000, under 0.01 MHz, 37394.2 ps | 77751.4 ps (75619.3 +- 2111.7), 0.000, under 0.01 MHz, 77407.8 ps | yes |
  | 2 | 0 | 2.0 ps (2.0 +- 0.0), 0.415, 2.49 MHz, 3.1 ps | 1.9 ps (1.9 +- 0.0), 0.470, 1.90 MHz, 2.9 ps | 2.5 ps (2.4 +- 0.0), 0.338, 1.33 MHz, 4.0 ps | no |
  | 2 | 1 | 2.2 ps (2.1 +- 0.0), 0.399, 2.08 MHz, 3.6 ps | 2.0 ps (2.0 +- 0.0), 0.443, 1.93 MHz, 3.3 ps | 3.0 ps (2.9 +- 0.0), 0.308, 1.17 MHz, 5.3 ps | no |
  | 2 | 2 | 4.4 ps (3.9 +- 0.2), 0.268, 1.41 MHz, 9.0 ps | 2.7 ps (2.6 +- 0.1), 0.364, 1.45 MHz, 5.1 ps | 379.9 ps (207.7 +- 71.5), 0.011, 0.43 MHz, 334.2 ps | no |
  | 2 | 3 | 12570.6 ps (12019.1 +- 720.2), 0.000, under 0.01 MHz, 11834.2 ps | 4563.0 ps (4247.4 +- 326.3), 0.000, 0.03 MHz, 4617.6 ps | 23630.6 ps (22979.1 +- 227.2), 0.000, under 0.01 MHz, 22991.7 ps | yes |
  | 2 | 4 | 47123.7 ps (45104.3 +- 405.8), 0.000, under 0.01 MHz, 45825.9 ps | 30714.0 ps (29841.1 +- 849.8), 0.000, under 0.01 MHz, 30185.7 ps | 69968.1 ps (68521.6 +- 431.4), 0.000, under 0.01 MHz, 70064.8 ps | yes |
  | 3 | 0 | 2.0 ps (1.9 +- 0.0), 0.535, 2.80 MHz, 2.5 ps | 1.9 ps (1.8 +- 0.0), 0.635, 1.96 MHz, 2.4 ps | 2.3 ps (2.3 +- 0.0), 0.448, 1.50 MHz, 3.1 ps | no |
  | 3 | 1 | 2.0 ps (2.0 +- 0.0), 0.530, 2.74 MHz, 2.7 ps | 1.9 ps (1.8 +- 0.0), 0.619, 1.94 MHz, 2.5 ps | 2.4 ps (2.4 +- 0.0), 0.435, 1.28 MHz, 3.4 ps | no |
  | 3 | 2 | 2.3 ps (2.3 +- 0.0), 0.490, 1.89 MHz, 3.8 ps | 2.0 ps (2.0 +- 0.0), 0.573, 1.83 MHz, 3.0 ps | 3.6 ps (3.4 +- 0.1), 0.359, 1.28 MHz, 8.1 ps | no |
  | 3 | 3 | 5987.7 ps (5510.7 +- 438.7), 0.000, 0.03 MHz, 5861.3 ps | 4.7 ps (4.3 +- 0.3), 0.306, 1.49 MHz, 13.2 ps | 16930.9 ps (16107.5 +- 518.1), 0.000, under 0.01 MHz, 17425.9 ps | yes |
  | 3 | 4 | 40247.1 ps (38452.0 +- 484.4), 0.000, under 0.01 MHz, 40242.3 ps | 23426.0 ps (22203.1 +- 331.8), 0.000, under 0.01 MHz, 23553.3 ps | 63248.8 ps (61539.2 +- 790.6), 0.000, under 0.01 MHz, 62248.0 ps | yes |
  | 4 | 0 | 2.1 ps (2.0 +- 0.0), 0.664, 2.72 MHz, 2.4 ps | 1.9 ps (1.9 +- 0.0), 0.776, 1.93 MHz, 2.3 ps | 2.4 ps (2.3 +- 0.0), 0.548, 1.38 MHz, 2.8 ps | no |
  | 4 | 1 | 2.1 ps (2.1 +- 0.0), 0.662, 2.64 MHz, 2.4 ps | 1.9 ps (1.9 +- 0.0), 0.756, 1.94 MHz, 2.3 ps | 2.4 ps (2.4 +- 0.0), 0.545, 1.27 MHz, 3.0 ps | no |
  | 4 | 2 | 2.2 ps (2.1 +- 0.0), 0.654, 2.33 MHz, 2.7 ps | 2.0 ps (2.0 +- 0.0), 0.732, 2.00 MHz, 2.4 ps | 2.6 ps (2.5 +- 0.0), 0.523, 1.25 MHz, 3.6 ps | no |
  | 4 | 3 | 4.3 ps (3.5 +- 0.3), 0.460, 1.62 MHz, 7.5 ps | 2.2 ps (2.2 +- 0.0), 0.643, 1.73 MHz, 3.7 ps | 9087.5 ps (7951.7 +- 377.0), 0.000, 0.02 MHz, 8485.1 ps | no |
  | 4 | 4 | 32159.0 ps (30848.8 +- 693.1), 0.000, under 0.01 MHz, 32431.4 ps | 16663.8 ps (15684.3 +- 184.4), 0.000, under 0.01 MHz, 15549.7 ps | 55151.0 ps (53271.7 +- 474.9), 0.000, under 0.01 MHz, 55703.8 ps | yes |
  | 5 | 0 | 2.2 ps (2.2 +- 0.0), 0.747, 2.50 MHz, 2.4 ps | 2.1 ps (2.1 +- 0.0), 0.881, 1.90 MHz, 2.3 ps | 2.5 ps (2.5 +- 0.0), 0.633, 1.34 MHz, 2.8 ps | no |
  | 5 | 1 | 2.2 ps (2.2 +- 0.0), 0.747, 2.53 MHz, 2.5 ps | 2.1 ps (2.1 +- 0.0), 0.869, 1.92 MHz, 2.3 ps | 2.5 ps (2.5 +- 0.0), 0.633, 1.27 MHz, 2.8 ps | no |
  | 5 | 2 | 2.3 ps (2.2 +- 0.0), 0.743, 2.45 MHz, 2.5 ps | 2.1 ps (2.1 +- 0.0), 0.847, 2.00 MHz, 2.4 ps | 2.6 ps (2.5 +- 0.0), 0.622, 1.24 MHz, 3.0 ps | no |
  | 5 | 3 | 2.5 ps (2.4 +- 0.0), 0.686, 1.86 MHz, 3.4 ps | 2.1 ps (2.1 +- 0.0), 0.805, 1.86 MHz, 2.6 ps | 18.6 ps (4.5 +- 0.4), 0.446, 1.22 MHz, 27.0 ps | no |
  | 5 | 4 | 25611.5 ps (24858.4 +- 741.0), 0.000, under 0.01 MHz, 26177.6 ps | 8984.7 ps (8204.3 +- 371.2), 0.000, 0.02 MHz, 8264.8 ps | 47521.3 ps (46240.5 +- 957.6), 0.000, under 0.01 MHz, 45996.6 ps | yes |
  | 6 | 0 | 2.3 ps (2.3 +- 0.0), 0.811, 2.38 MHz, 2.5 ps | 2.2 ps (2.2 +- 0.0), 0.940, 1.82 MHz, 2.4 ps | 2.6 ps (2.6 +- 0.0), 0.672, 1.33 MHz, 2.9 ps | no |
  | 6 | 1 | 2.3 ps (2.3 +- 0.0), 0.812, 2.45 MHz, 2.5 ps | 2.2 ps (2.2 +- 0.0), 0.928, 1.82 MHz, 2.4 ps | 2.6 ps (2.6 +- 0.0), 0.671, 1.22 MHz, 2.9 ps | no |
  | 6 | 2 | 2.4 ps (2.3 +- 0.0), 0.809, 2.38 MHz, 2.6 ps | 2.2 ps (2.2 +- 0.0), 0.911, 1.98 MHz, 2.4 ps | 2.7 ps (2.6 +- 0.0), 0.667, 1.23 MHz, 3.0 ps | no |
  | 6 | 3 | 2.4 ps (2.4 +- 0.0), 0.771, 1.91 MHz, 2.9 ps | 2.2 ps (2.2 +- 0.0), 0.869, 1.87 MHz, 2.5 ps | 3.4 ps (3.1 +- 0.1), 0.600, 1.28 MHz, 6.1 ps | no |
  | 6 | 4 | 21135.9 ps (19870.4 +- 694.6), 0.000, under 0.01 MHz, 20245.9 ps | 10.0 ps (4.8 +- 0.4), 0.469, 1.59 MHz, 1678.7 ps | 43669.0 ps (42197.3 +- 1173.7), 0.000, under 0.01 MHz, 42581.4 ps | no |
  | 7 | 0 | 2.5 ps (2.5 +- 0.0), 0.883, 2.30 MHz, 2.6 ps | 2.3 ps (2.3 +- 0.0), 1.002, 1.79 MHz, 2.5 ps | 2.8 ps (2.8 +- 0.0), 0.741, 1.27 MHz, 3.0 ps | no |
  | 7 | 1 | 2.5 ps (2.5 +- 0.0), 0.880, 2.34 MHz, 2.7 ps | 2.3 ps (2.3 +- 0.0), 0.992, 1.77 MHz, 2.5 ps | 2.8 ps (2.8 +- 0.0), 0.741, 1.13 MHz, 3.0 ps | no |
  | 7 | 2 | 2.5 ps (2.5 +- 0.0), 0.878, 2.30 MHz, 2.7 ps | 2.3 ps (2.3 +- 0.0), 0.978, 1.91 MHz, 2.5 ps | 2.8 ps (2.8 +- 0.0), 0.735, 1.14 MHz, 3.0 ps | no |
  | 7 | 3 | 2.6 ps (2.5 +- 0.0), 0.862, 1.94 MHz, 2.8 ps | 2.4 ps (2.3 +- 0.0), 0.942, 1.84 MHz, 2.6 ps | 3.0 ps (2.9 +- 0.0), 0.720, 1.24 MHz, 3.4 ps | no |
  | 7 | 4 | 13099.8 ps (12511.4 +- 388.5), 0.000, under 0.01 MHz, 13315.8 ps | 2.7 ps (2.7 +- 0.0), 0.792, 1.87 MHz, 4.0 ps | 36080.3 ps (34272.1 +- 1046.1), 0.000, under 0.01 MHz, 35219.6 ps | no |

- The chosen kp 1 and ki 0 with the step x 0.75 / 1 / 1.25 and the DCO's noise -5 / 0 / +5 dB at each corner
  (the same sweep; jitter of the nominal case, worst over four seeds, with the mean +- half the spread; the
  bandwidth is the DCO noise's high-pass corner). With the DCO 5 dB noisier the jitter reaches 10.0 / 10.3 /
  14.3 ps (tt / ss / ff), and 15.8 to 34.1 ps with the step also 25 % low; with the step 25 % high and the DCO
  5 dB quieter the loop gain reaches 0.34 to 0.53 (review finding E4: one kp cannot hold the gain in a narrow band
  over that spread).

  | corner | step | DCO noise | jitter, worst (mean +- half spread) | loop gain, worst | bandwidth, worst (mean) |
  |---|---|---|---|---|---|
  | tt_027C_1v80 | x 0.75 | -5 dB | 1.71 ps (1.69 +- 0.04) | 0.240 | 1.00 MHz (0.97) |
  | tt_027C_1v80 | x 0.75 | +0 dB | 4.33 ps (4.16 +- 0.18) | 0.134 | 0.60 MHz (0.58) |
  | tt_027C_1v80 | x 0.75 | +5 dB | 19.25 ps (15.85 +- 2.37) | 0.041 | 0.29 MHz (0.25) |
  | tt_027C_1v80 | x 1.00 | -5 dB | 1.47 ps (1.45 +- 0.01) | 0.333 | 1.59 MHz (1.56) |
  | tt_027C_1v80 | x 1.00 | +0 dB | 2.76 ps (2.69 +- 0.05) | 0.233 | 1.01 MHz (0.98) |
  | tt_027C_1v80 | x 1.00 | +5 dB | 9.98 ps (8.84 +- 1.05) | 0.096 | 0.44 MHz (0.40) |
  | tt_027C_1v80 | x 1.25 | -5 dB | 1.46 ps (1.45 +- 0.01) | 0.413 | 2.17 MHz (2.09) |
  | tt_027C_1v80 | x 1.25 | +0 dB | 2.19 ps (2.18 +- 0.01) | 0.327 | 1.92 MHz (1.83) |
  | tt_027C_1v80 | x 1.25 | +5 dB | 6.18 ps (6.06 +- 0.13) | 0.153 | 0.65 MHz (0.64) |
  | ss_105C_1v71 | x 0.75 | -5 dB | 1.63 ps (1.62 +- 0.01) | 0.275 | 1.05 MHz (1.03) |
  | ss_105C_1v71 | x 0.75 | +0 dB | 3.96 ps (3.80 +- 0.13) | 0.141 | 0.58 MHz (0.56) |
  | ss_105C_1v71 | x 0.75 | +5 dB | 15.83 ps (13.81 +- 1.65) | 0.046 | 0.27 MHz (0.25) |
  | ss_105C_1v71 | x 1.00 | -5 dB | 1.46 ps (1.45 +- 0.01) | 0.407 | 1.65 MHz (1.57) |
  | ss_105C_1v71 | x 1.00 | +0 dB | 2.60 ps (2.57 +- 0.03) | 0.248 | 1.25 MHz (1.19) |
  | ss_105C_1v71 | x 1.00 | +5 dB | 10.29 ps (8.83 +- 1.22) | 0.093 | 0.42 MHz (0.37) |
  | ss_105C_1v71 | x 1.25 | -5 dB | 1.44 ps (1.43 +- 0.01) | 0.525 | 1.86 MHz (1.80) |
  | ss_105C_1v71 | x 1.25 | +0 dB | 2.11 ps (2.10 +- 0.01) | 0.357 | 2.27 MHz (2.20) |
  | ss_105C_1v71 | x 1.25 | +5 dB | 6.30 ps (6.04 +- 0.26) | 0.151 | 0.70 MHz (0.67) |
  | ff_n40C_1v89 | x 0.75 | -5 dB | 2.39 ps (2.36 +- 0.02) | 0.185 | 0.80 MHz (0.77) |
  | ff_n40C_1v89 | x 0.75 | +0 dB | 7.20 ps (6.41 +- 0.57) | 0.095 | 0.46 MHz (0.44) |
  | ff_n40C_1v89 | x 0.75 | +5 dB | 34.11 ps (27.15 +- 5.56) | 0.026 | 0.25 MHz (0.21) |
  | ff_n40C_1v89 | x 1.00 | -5 dB | 1.89 ps (1.87 +- 0.03) | 0.272 | 0.96 MHz (0.94) |
  | ff_n40C_1v89 | x 1.00 | +0 dB | 3.74 ps (3.65 +- 0.08) | 0.185 | 0.76 MHz (0.74) |
  | ff_n40C_1v89 | x 1.00 | +5 dB | 14.25 ps (12.65 +- 1.36) | 0.070 | 0.37 MHz (0.33) |
  | ff_n40C_1v89 | x 1.25 | -5 dB | 1.78 ps (1.76 +- 0.01) | 0.342 | 1.13 MHz (1.12) |
  | ff_n40C_1v89 | x 1.25 | +0 dB | 2.85 ps (2.79 +- 0.06) | 0.269 | 1.10 MHz (1.07) |
  | ff_n40C_1v89 | x 1.25 | +5 dB | 8.47 ps (8.17 +- 0.32) | 0.122 | 0.54 MHz (0.52) |
- Jitter, eleventh attempt (model bench, `signoff sim` model at each corner, drawn core with the redesigned
  prop_pulse and the rebuilt dac_int, dt_p from the stepped deck, kp 2, ki 0, four seeds; model): 2.58 / 2.80 /
  3.06 ps (tt / ss / ff, worst over the seeds and the mismatch cases), the nominal case 2.50 / 2.78 / 2.98 ps mean
  over the seeds with spreads of 0.09 / 0.04 / 0.06 ps; with the DCO 3 dB noisier 5.12 / 6.15 / 5.96 ps; loop gain
  0.306 / 0.260 / 0.294; bandwidth 1.75 / 1.57 / 1.33 MHz (means 1.66 / 1.56 / 1.31), and 2.02 / 2.02 / 1.82 MHz
  with the DCO 5 dB quieter. Met at every corner. The cocotb suite around the model still runs the logic's own
  reset values (kp 3, ki 1) until the logic follows kp 2 and ki 0. The bench took 283 / 320 / 372 s of CPU on this
  machine (dt_p's deck 152 / 188 / 210 s of it), against 138 s at tt before dt_p was stepped through every kp.
- Jitter, twelfth attempt (as the eleventh, on prop_pulse's second version, whose source units follow pb; model
  bench at kp 2, ki 0): 2.02 / 1.90 / 2.49 ps, but the loop gain rose to 0.415 / 0.470 / 0.338 with steps about
  20 % larger (kp 2 1.51 / 1.56 ps at tt), so kp 2 no longer holds the gain row at tt and ss; the sweep on these
  sets chose kp 1, ki 0: 2.76 / 2.60 / 3.74 ps nominal worst over the seeds (the jitter row, with the mismatch
  cases, 2.8 / 2.6 / 3.8 ps), loop gain 0.233 / 0.248 / 0.185, bandwidth with the DCO 5 dB quieter 1.59 / 1.65 /
  0.96 MHz, jitter with it 3 dB noisier 5.3 / 5.1 / 7.7 ps (make kp-sweep; the model bench was not rerun at kp 1).
  The bench took 405 / 311 / 383 s of CPU (dt_p 248 / 159 / 204 s) on this machine, under the load of other simulations.

### Supply ramp (D6)

- model/supply.py (bench supply_ramp in CI; `make supply` adds the logic's cocotb ramps) settles the loop in lock
  on each committed parameter set at N = 8 and 16, then moves the DCO's period table by the supply sensitivity
  times a 5 % step over 10 us, down from the corner's vdd and back up to it, four seeds each. The sensitivity is
  the corner's row dco_supply figure, read from tests/cases/dco_supply.toml (skew_ps and lock_drops, the rows
  supply_ramp_skew and supply_ramp_lock), with the plan's 1 % per 100 mV as a second printed case (budget_skew_ps,
  budget_lock_drops); further values are given with --sensitivity. Each seed also runs without a ramp, and the
  share of those cycles in the slew gear at N = 16 is printed (slew_gear_quiet_share, worst corner). It runs
  model.loop.run with the integrator's two guard bits, the ratio's ki scaling and the slew gear, once as
  pundex_logic is built (gear off) and once with the gear on (whose entry does not wait for lock as the logic's
  does), and judges lock by pundex_lockdet's rule on the decisions. Until this release it ran 1 % at every corner
  and 2.6 % at tt.
- model.loop.run_tracking repeated run()'s equations with the guard bits and the slew gear added; run() now takes
  both (fine, 0 unless given, and slew, off unless given) and run_tracking is gone. Unchanged to the printed digit
  (model, this machine, before and after): model/supply.py on the tt set at 1 and 2.6 % per 100 mV, every one of
  its 64 member lines and skew_ps 1.057e+06, lock_drops 32, slew_gear_skew_ps 6.172e+04, slew_gear_lock_drops 24;
  and model.drift.ramp (make drift's ramp) shortened to 20 us from the committed tt set to the ss and ff sets' tables
  at N = 8 and 16, every figure to ten digits (hold 528951.8629 / 609278.0087 ps at N = 8, 1362604.506 /
  1279859.326 ps at N = 16; a ramp of a corner's worth in 20 us is far beyond the loop, and only the identity is
  read). make drift's own characterisation at two temperatures (about 16 CPU-minutes) was not rerun.
- First results (`signoff sim` supply_ramp, model, the first gear: runs of 8, left 128 cycles after the last run;
  worst skew over the seeds and both directions, lock losses of 8):

  | set | N | S (% per 100 mV) | logic as built | slew gear on (in the gear: lock before, ramp) |
  |---|---|---|---|---|
  | tt_027C_1v80 | 8 | 1.0 | 243 ns, 8 losses | 90.8 ps, 0 losses (0.00, 0.19) |
  | tt_027C_1v80 | 16 | 1.0 | 160 ns, 8 | 55.0 ps, 8 (0.88, 0.85) |
  | tt_027C_1v80 | 8 | 2.6 | 1057 ns, 8 | 13.5 ns, 8 |
  | tt_027C_1v80 | 16 | 2.6 | 950 ns, 8 | 61.7 ns, 8 |
  | ss_105C_1v71 | 8 | 1.0 | 268 ns, 8 | 86.4 ps, 2 (0.00, 0.23) |
  | ss_105C_1v71 | 16 | 1.0 | 202 ns, 8 | 43.7 ps, 8 (0.89, 0.84) |
  | ff_n40C_1v89 | 8 | 1.0 | 218 ns, 8 | 95.9 ps, 0 (0.85, 0.85) |
  | ff_n40C_1v89 | 16 | 1.0 | 122 ns, 8 | 60.6 ps, 0 (0.88, 0.87) |

  The rows supply_ramp_skew (1057000 ps against 100) and supply_ramp_lock (64 losses against 0) miss. With the
  gear, the skew holds at 1 % at every corner but lock falls by the detector's balance rule at N = 16 at tt and ss,
  and 2.6 % is lost at both ratios (see "Logic", Slew gear). The logic's own ramps (`make supply`, cocotb around
  the RTL with the gear on, tt set, one seed each, this tree after main's longer bias wait): at 0.6 % every ramp
  held lock within 44.9 ps; at 1 % N = 8 held lock (69.0 / 99.2 ps falling / rising) and N = 16 kept the skew
  within 26.3 ps but lost lock by the balance rule falling (held rising, 16.3 ps); 2.6 % lost lock at both ratios
  (13.4 to 20.1 ns). Before that merge the same cases gave 73.7 ps at 0.6 % and lost lock at N = 16 in both
  directions at 1 %: the balance rule's loss at 1 % is marginal and turns on the noise.
- The sensitivity each holds with the first gear (model/supply.py on the committed sets at 0.05 to 0.8 % per 100 mV,
  every corner, both ratios and directions, four seeds; model): the logic as built holds skew and lock only to 0.05 % per 100 mV (at
  most 38.4 ps, no loss); at 0.1 % lock falls by the balance rule at N = 8 (tt, ss, ff) and N = 16 at ss with the
  skew still within 55 ps, and from 0.2 % the skew leaves 100 ps (1.5 to 4.0 ns at N = 8). With the slew gear on it
  holds to 0.6 % per 100 mV at every corner (at most 90.7 ps, ff N = 8; no loss); at 0.8 % ff N = 8 reaches 102.7 ps
  and ss N = 16 loses lock in all 8. So the ramp row needs the DCO's supply sensitivity at fixed codes under about
  0.6 % per 100 mV with the gear, or 0.05 % without it, or a slower ramp.
- At the measured sensitivity (`signoff sim` supply_ramp on this tree, model; 0.565 / 0.784 / 0.562 % per 100 mV
  from tests/cases/dco_supply.toml; worst skew over the seeds and both directions, lock losses of 8; the gear as
  kept under "Logic", Slew gear, with the share of its members' cycles in the gear from the ramp on):

  | set | N | logic as built, measured | slew gear on, measured | logic as built, 1 % | slew gear on, 1 % |
  |---|---|---|---|---|---|
  | tt_027C_1v80 | 8 | 65.96 ns, 8 losses | 64.0 ps, 0 (0.18) | 243 ns, 8 | 109.7 ps, 0 |
  | tt_027C_1v80 | 16 | 39.95 ns, 8 | 96.4 ps, 0 (0.22) | 160 ns, 8 | 186.6 ps, 8 |
  | ss_105C_1v71 | 8 | 165.3 ns, 8 | 66.3 ps, 0 (0.19) | 268 ns, 8 | 85.6 ps, 0 |
  | ss_105C_1v71 | 16 | 116.8 ns, 8 | 132.1 ps, 8 (0.24) | 202 ns, 8 | 313.6 ps, 8 |
  | ff_n40C_1v89 | 8 | 56.22 ns, 8 | 96.4 ps, 0 (0.21) | 218 ns, 8 | 133.1 ps, 0 |
  | ff_n40C_1v89 | 16 | 26.98 ns, 8 | 104.2 ps, 0 (0.21) | 122 ns, 8 | 228.8 ps, 0 |

  Printed: skew_ps 1.653e+05, lock_drops 48, budget_skew_ps 2.68e+05, budget_lock_drops 48, slew_gear_skew_ps
  132.1, slew_gear_lock_drops 8, slew_gear_budget_skew_ps 313.6, slew_gear_budget_lock_drops 16,
  slew_gear_quiet_share 0.0608 (tt / ss / ff 0.0320 / 0.0408 / 0.0608). The rows miss with the logic as built (the
  gear is off; see "Logic", Slew gear, for why). 11.3 CPU-s under `signoff sim` on this machine while another model
  bench ran; the bench as it was took 13.5 and 15.9 CPU-s on the same loaded machine (12.2 and 12.8 for the new
  one run the same way), so it has not grown.

## dco_core layout

- The first LVS failed on the schematic's wire-load capacitors, since LVS refuses ideal elements. A drawn block
  loses its wire loads (dco_ring's 27 fF a ring node and dco_core's 7.6 fF on vring); the extracted netlist carries
  the wiring.
- LVS found prop_pulse's vring pins on a net of their own: the channel's vring track was extended to the metal4
  trunk from the rows' end, not from its own first pin, and stopped short. It now runs from its first pin.
- met4.5b failed on 21 boxes: `getcell` with `h` does not flip the MIM unit in Magic, so an unflipped bottom-plate
  strip sat inside the top plates' metal4 bar. The unit is placed `sideways`.
- Magic's MIM generator draws the bottom plate's via3 strip 0.17 um wide, under the 0.2 um cut; `gds write` reported
  "no room for contacts" and the metal4 strip floated. The strip is erased in the unit cell, and the bottom plates
  are joined and reached in metal3.
- With the p chain in one half of the row and the n chain mirrored in the other, ring nodes carried 38 to 46 fF and
  the core ran at 829 MHz at ss on 1.16 mA. The stage groups now sit in the folded order 0 3 1 2, with the tracks of
  nets that switch together side by side: 28 to 44 fF, and 888 MHz on the same feed (+7 %). Narrowing the drop
  pitch from 0.9 to 0.75 um left the speed unchanged and cut the area.
- The extraction factor (review finding L8) of the first drawn core (4 and 2 um fingers), from dco_tb on the
  extracted core against the CI run of the schematic with its wire loads (27 fF a ring node), `signoff sim` at each
  corner:

  | corner | about 297 uA | 814 uA | 880 uA | about 1.55 mA | current for 800 MHz |
  |---|---|---|---|---|---|
  | tt | 300.5 / 329.3 MHz (0.912) | 714.7 / 787.3 (0.908) | 760.6 / 838.1 (0.908) | 1145.8 / 1262.3 (0.908) | 940 / 831 uA |
  | ss | 322.2 / 350.7 (0.919) | 694.0 / 758.6 (0.915) | 733.6 / 802.3 (0.914) | no value / 1147.4 | 989 / 875 uA |
  | ff | no value / 296.5 | 710.1 / 793.8 (0.895) | 762.0 / 851.9 (0.894) | 1212.0 / 1353.6 (0.895) | 934 / 823 uA |

  The drawn ring runs at 0.89 to 0.92 of the schematic with its estimate, about 0.68 of the bare ring against the
  0.75 allowed for. Its extracted nets (build/extracted/dco_core.spice) against the estimate: p0 to p3 44.1 / 27.9 /
  41.2 / 29.8 fF and n0 to n3 41.4 / 30.6 / 37.5 / 30.0 fF against 27 fF each; vring 665 fF of rails, trunk and MIM
  plates against 7.6 fF, beside the 8.3 pF decap; ph_p and ph_n 6.1 and 6.0 fF. dco_tb's window measures gave no
  value at 1.5 mA at ss and at 297 uA at ff on the extracted core.
- Putting the extracted core into every bench of signoff/pundex.toml (one CI run on a fresh clone, with gmin 1e-15,
  the settling run's fitted ring inside the schematic core, and the model's kick and noise decks on the flat
  netlist) broke the CPU budget and several rows, so that release kept the schematic with its wire loads in the loop's
  benches (this release puts the drawn core back, below). The run took 226.3 CPU-minutes against
  200: dco_tb took 12.4 to 14.5 minutes a corner against 6.7, ring_buffer's 20 samples 14.5 minutes in all against
  about 2.8, gate about 3.1 a corner against 1.2 to 1.6, and the model 5.2 to 5.5 against 3.0 to 3.6. It missed lock_hold (269.8 ps at tt,
  891.9 at ff: the settling run stays near -250 ps at tt with 113 of 139 decisions dn, not yet settled in 2.8 us
  with the drawn core's lower gain, 613 kHz a unit at tt and 434 at ss), lock_sign at tt (all nine decisions dn),
  prop_match (49.8 % at tt: the drawn prop_pulse's up and down steps differ, 2.59 against 2.92 ps at kp 7 in the
  loop bench), model_match (41.9 % at ss) and dco_tb's ring windows at ss and ff. At the default kp 3 the model's
  jitter was 32.6 / 14.3 / 84.8 ps and its bandwidth 0.92 / 1.28 / 2.01 MHz; with the drawn core's parameters kp 5
  gives 13.3 / 6.3 / 30.4 ps at a loop gain of 0.14 / 0.23 / 0.065, and kp 7 gives 6.8 / 3.7 / 15.8 ps, but the
  bandwidth at ss is then out of the tones' reach. Choosing kp again, the settling run's length and prop_pulse's
  drawn asymmetry come next.
- The extracted netlist's devices cost the CPU, not its capacitors. With 4 um (p) and 2 um (n) fingers the drawn
  core extracted to 203 devices against the schematic's 88, and dco_core_tb took 13.0 s of CPU against 5.5 s with
  the same netlist's parallel fingers merged; gmin 1e-15 made no difference (11.4 s). The ring is now drawn with
  6 um (p) and 4 um (n) fingers: 151 devices, 5.3 s, and a gate RC under 10 ps with the poly contacted on one side
  against the 160 ps stage. The block grew to 144.4 x 71.8 um (10374 um2); dco_core_f_fed reads 829.3 MHz at ss.
- The settling run on the drawn core did not settle at tt (hold 1529.8 ps): the skew ran from -360 to +1524 ps
  while the word moved both ways. Saving the bias nodes showed pcas_f, the base cascodes' 2 Mohm / 2 pF filtered
  gate, wandering by 1.3 mV in 1 us and pcas by 0.3 mV, about 1 MHz on the DCO, more than the integral tracks at
  ki 1. With device bypass off (0.8 us, about 1.75 times the run time) both stay within 10 uV, so the wander is the
  simulator's, as gate_f's was. The earlier note that the cascodes do not pass pcas_f on was wrong for this run: the
  base cells' mirrors sit at 0.2 to 0.27 V of vds, and the skew's slope matched the wander. With pcas_f's MIM at 10 pF
  (5000 um2 of m3_2 over the cells, 8 kHz) it stays within 0.2 mV in the same deck, and the skew went from -325 to
  +35 ps in 1.6 us, as in the exact run.
- The drawn prop_pulse's up and dn steps differ (row prop_match, dco_tb at tt, within 5 %). The schematic gives
  3.92 / 3.95 ps at kp 7 in a two-core deck that pulses at 150 and 175 ns, once the sink mirror has settled: in the
  drawn block the ring's start kicks the sink mirror's gate sg (0.34 uA) by 15 mV and it decays over about 100 ns,
  inside dco_tb's 24 to 48 ns window. Attempts, each extracted and run in that deck:
  1. the first channel order, sg beside sd and pb beside su: dco_tb gave -48 / +175 / +29 % (tt / ss / ff);
  2. sg and pb among static lines, the drives beside su and sd: su took 7.0 fF from upb and sd 7.6 fF from dnb,
     and dco_tb's deck (its three step cores) gave -460 % at tt (the up step moved edges the wrong way);
  3. the drives among static kp lines, away from su and sd: 4.41 / 2.36 ps (-46 %), kept (the drawn block);
  4. as 3, with low-vt switches (pfet L 0.35, nfet W 1), which hold su and sd nearer vdump: 1.79 / 5.63 ps drawn,
     and the schematic itself moved to 3.83 / 4.10 ps (+6.8 %), so the switches are back to regular devices;
  5. each drive pair between two static lines, the follower's nets beside vring: 1.14 / 1.03 ps, both a third of
     the schematic's;
  6. the drives at the n row's edge between static kp lines, the bias lines in the middle, the unit nodes at the
     p row's edge: 3.65 / 2.47 ps (-32 %), but in a whole signoff run dco_range's ring at 1058 uA at ss then moved
     0.38 % across its window (0.3 % passes as settled), so that order was dropped;
  7. as 6, with da and sd by the n row and nb between sd and sg: 3.71 / 2.20 ps (-41 %).
  On attempt 3's netlist, moving every coupling capacitor of up, upb, dn and dnb to ground gives 3.17 / 3.38 ps
  (+6.5 %), moving only their couplings to vring changes nothing, and 500 fF on sg changes nothing: the drives'
  couplings into the unit and kp nodes (up to sa3 2.1 fF, to kpb1 2.3 fF, dnb to kpb2 2.5 fF, upb to dn 8.7 fF)
  set the difference. Shielding the drive tracks (or a prop_pulse whose unit nodes do not swing) is the next step;
  prop_match stays on signoff/pending with attempt 3's figure.
- The extraction factor again with the 6 and 4 um fingers (dco_tb at each corner, `signoff sim`, against the
  schematic with its 27 fF wire loads in the last release's CI run):

  | corner | about 297 uA | 814 uA | 880 uA | about 1.55 mA | current for 800 MHz |
  |---|---|---|---|---|---|
  | tt | 305.3 / 329.3 MHz (0.927) | 730.4 / 787.3 (0.928) | 777.7 / 838.1 (0.928) | 1172.8 / 1262.3 (0.929) | 914 / 831 uA |
  | ss | 330.2 / 350.7 (0.941) | 714.0 / 758.6 (0.941) | 755.1 / 802.3 (0.941) | 1079.6 / 1147.4 (0.941) | 951 / 875 uA |
  | ff | 265.6 / 296.5 (0.896) | 719.9 / 793.8 (0.907) | 773.3 / 851.9 (0.908) | 1233.1 / 1353.6 (0.911) | 918 / 823 uA |

  Extracted ring nodes: p0 to p3 41.6 / 26.7 / 39.9 / 29.0 fF and n0 to n3 39.4 / 29.5 / 36.9 / 28.2 fF against
  the 27 fF estimate; vring 695 fF of wiring beside the 8.3 pF decap; ph_p and ph_n 6.7 and 6.6 fF. range_high
  and band_overlap hold at ss on the extracted core (dco_range), so nothing was resized for speed.
- dco_tb ran six cores on one 5 ps grid, 12.4 to 14.5 minutes a corner on the first drawn core. Its frequency
  and start-up part (four cores, 20 ps) and the proportional step (dco_step_tb, kp 7 against a core without
  pulses, 5 ps) are now two decks: 1.8 to 2.0 CPU-minutes a corner, and dco_step_tb at tt only, for prop_match.
  With the drawn core in every bench the first CI run took 203.3 CPU-minutes against 200; ring_buffer's and gate's
  first runs started at the schematic's 860 uA and missed 800 MHz by 7 %, so each of the 20 duty samples ran twice:
  they now start at 945 uA, and dco_step_tb dropped its kp 0 core. That changed its reading on the drawn core from
  -50.2 % to -17.4 % (`signoff sim` at tt), while the two-core deck that pulses at 150 and 175 ns reads -46 %: on
  the drawn block the 24 to 48 ns window still holds the sink mirror's settling, and the cores sharing a time grid
  move the sub-picosecond edge reading, so prop_match's figure is not yet a settled measure of the drawn steps. The ring fit's lowest coarse current went from 450 to
  650 uA, since the drawn core gave two ck edges in the read window there at ss and ff.
- The whole signoff run on the drawn core (kept channel order, 10 pF on pcas_f, `signoff run` of a scratch copy of
  signoff/pundex.toml, which the CI run repeats): range_high 896.9 MHz at ss (12.1 % over 800), range_low 267.1 /
  259.1 / 275.0 MHz, band overlap 5.81 % at least, duty 49.71 to 49.76 % and 47.82 to 50.50 % over the 20 samples,
  lock_skew 37.4 / 24.3 / 29.0 ps (met again since pcas_f's filter is 10 pF), spur -48.3 dBc at
  worst, power 5.12 mW at tt. lock_hold missed at tt and ff (763.4 / 61.4 / 333.6 ps): this is the third recorded
  attempt on the drawn core (first core 269.8 / - / 891.9 ps; pcas_f at 2 pF 1529.8 ps at tt). The settling run
  starts 0.35 and 0.49 MHz off at tt and ff after its two word corrections, and at ki 1 and the drawn core's 627 and
  805 kHz a unit the integral needs about 70 to 80 cycles to take that out, while the run holds 140.
- Jitter, eighth attempt: the model on the drawn core at kp 3 gives 73.6 / 22.9 / 370.1 ps, with dt_p up and dn at
  kp 3 of 1.61 / 0.59 ps at tt. At kp 4 it gives 27.8 ps at tt and 12.6 ps at ss, but at ff the quiet DCO's jitter
  transfer is already -13.4 dB at 200 kHz and the model bench stops without figures, so the default stays kp 3, the
  largest step at which every model figure is measured at every corner. The unequal drawn steps set these figures;
  with the schematic core they were 21.6 / 10.7 / 42.9 ps.
- With tests/cases/params_*.toml regenerated on the drawn core, one of the logic's 39 cocotb cases misses
  (disable_with_gate_open: no lock within 40 us of en; this release's CI run), where the schematic core's sets passed
  all 39. Cause not traced; the model carries the drawn prop_pulse's unequal steps, which are the first suspect. The
  case stays in as a listed miss (logic_bench on signoff/pending).
- The decap sits over prop_pulse only, not over the ring: the ring channel's metal3 drops would short to the MIM's
  metal3 bottom plate. The block is 144.4 x 71.8 um against the floorplan's 66 x 66 um.
- prop_pulse redrawn with the cascoded units (design review D3). Attempts, each extracted and run with the
  pulses from a settled bias (dco_step_tb's deck or its two-core form at tt; steps up / dn in ps):
  1. drive tracks at each row's edge behind a shield track tied to that row's rail, the drive inverters at the
     rows' start: 2.62 / 0.27 at kp 7. The drives' couplings into vring (0.2 to 0.8 fF), the unit node sm
     (0.66 fF) and the sink gate sg (0.26 fF) came from drive drops crossing the whole channel and from unit drops
     crossing the drive tracks;
  2. prop_pulse in two segments: the inverters first, then the steering pairs, cascodes, kp pairs and units. The
     drive tracks span only the inverters and the pairs, every drive drop has a complementary partner on the same
     device or pair that crosses the same tracks, and the unit, bias and vring tracks reach back over both pairs:
     the unit and bias nodes see under 0.02 fF of net drive coupling. kp 0 then read 0.24 / 0.47 against the
     schematic's 0.40 / 0.43 (core at 1.15 GHz, so only as a comparison of up against dn);
  3. the pairs' common nodes su and sd still took 0.57 fF from each of their two gate drives, through their
     tracks and drops. Moving only those couplings to ground in the extracted netlist gave kp 0 0.36 / 0.34 against
     0.24 / 0.39: the two gates swing a stage apart, so the two charges reach different rails. su and sd are now
     each switch's source, joined to the cascode along the row's rail side, with no track or drop: 0.03 to 0.06 fF;
  4. the vring drop of the first switch now has both gate drops beside it at one drop pitch.
  After step 4, dco_step_tb at tt (`signoff sim`, extracted, 1.5 ns pulses): kp 0 0.420 / 0.460, kp 3 1.772 /
  1.830, kp 7 3.526 / 3.671 ps, prop_match +4.1 %, the mean at kp 3 -10.0 % from 2.0 ps; at ss the mean was -40.4 %
  and at ff +21.6 % (units at 0.42 / 5.3 um, 0.34 uA). The corners are mended below.
- The step over corners: with 1.5 ns pulses the drawn core's mean step at kp 3 was -10 / -40 / +22 % from 2.0 ps
  (tt / ss / ff, dco_step_tb, extracted). The 0.42 / 5.3 um units mirrored from pb's 4 / 1 um diode gave 0.34 /
  0.28 / 0.39 uA (schematic operating points), and the ring's own ps a unit of charge falls at ss and rises at ff.
  In the loop the detector's pulse sets the charge, and it is 1.45 / 1.96 / 1.09 ns wide (the detector alone,
  dco_step_tb's own run), which offsets the ring's gain; dco_step_tb now pulses as long as the detector does at the
  corner. Units at 0.42 / 4.6 um (0.39 uA at tt) left the current's corner spread and moved +Ip against -Ip to
  +3.4 / +1.2 / +6.1 % at kp 7 (schematic operating points), and a first run read prop_match +5.1 % at tt; at 0.84 /
  6.5 um the unit follows pb within 2 % (0.399 / 0.391 / 0.406 uA) and +Ip against -Ip is within 1.6 % at kp 0, 3
  and 7 at every corner. The sink units mirror a copy of a source unit, so they follow.
- dco_step_tb stalled at ff (timestep too small at the dn pulse's first pwl corner, 42.70 ns; moving it by 5 ps
  or a 1 kohm source resistance did not help, 13 ps did). The up and dn sources now have tanh edges (about 35 ps)
  and no corner.
- The kept block: dco_step_tb at each corner (`signoff sim`, extracted, pulses 25 ns after the release, each as
  wide as the detector's), steps up / dn in ps:

  | corner | pulse | kp 0 | kp 3 | kp 7 | mean at kp 3 | prop_match (kp 7) |
  |---|---|---|---|---|---|---|
  | tt | 1.45 ns | 0.467 / 0.529 | 2.035 / 2.100 | 4.052 / 4.163 | 2.067 ps, +3.4 % | +2.7 % |
  | ss | 1.96 ns | 0.491 / 0.540 | 2.143 / 2.165 | 4.223 / 4.269 | 2.154 ps, +7.7 % | +1.1 % |
  | ff | 1.09 ns | 0.451 / 0.447 | 1.822 / 1.850 | 3.624 / 3.742 | 1.836 ps, -8.2 % | +3.2 % |

  CPU 153 / 151 / 163 s a corner. The block is 206.1 x 80.1 um (16506 um2; 175 extracted devices
  against 151 before); dco_core_f_fed 829.3 MHz at ss as before.
- Drawn against schematic, dco_step_tb at tt (`signoff sim`, extracted and `--schematic`), up / dn in ps: kp 0
  0.467 / 0.529 against 0.808 / 0.798, kp 3 2.035 / 2.100 against 3.290 / 3.232, kp 7 4.052 / 4.163 against
  6.525 / 6.488 (ss: kp 3 2.143 / 2.165 against 3.634 / 3.489; ff: 1.822 / 1.850 against 2.884 / 2.817). The raw
  ratio, 0.58 to 0.66, is the rings': the schematic core has no wire loads and runs 800 MHz at 588 uA against the
  drawn core's 934 uA. An ideal 1.6 uA pulse (kp 3's four units) as wide as the detector's, in place of kp 0's core
  in the same deck, gives 1.930 / 1.920 ps on the drawn core and 3.236 / 3.197 ps on the schematic; against that,
  the drawn prop_pulse's steps are -3.0 / +10.4 % (kp 0), +3.8 / +8.1 % (kp 3) and +4.2 / +6.8 % (kp 7) from the
  schematic's, within the 15 % aimed at.
- prop_mismatch gives values again on the drawn block (nominal devices, `signoff sim --samples 0`): the worst of
  kp 0, 1 and 7 is -4.4 % at tt (kp 1), -9.0 % at ss (kp 7) and -9.8 % at ff (kp 0), dn larger in each; memory
  within 0.5 %. Pulsing at 25 ns instead of 10 ns moved ff's kp 0 to -11.9 %, so the bias's settling is not the
  cause; dco_step_tb reads kp 0 at ff +1.0 % the other way, and at tt -12.5 % (0.467 / 0.529 ps), so kp 0's up and
  dn differ by about 0.05 ps, a tenth of a unit, from a cause not yet traced. prop_asymmetry_corners stays on
  signoff/pending. prop_mismatch took 4.4 / 4.3 / 5.0 CPU-minutes at tt / ss / ff (nominal), now that its memory
  runs are reached.
- prop_mismatch's 10 mismatch samples at tt on the drawn block (`signoff sim --samples 10`): kp 0's asymmetry runs
  from -38.4 to +16.2 % over nine samples, and the tenth stops on its fit (residual 12.0 % of the smallest pulse's
  advance, over 10 %). The up steps stay within 0.46 to 0.56 ps and the dn steps spread from 0.41 to 0.73 ps. Not
  traced yet; the first suspect is the minimum nfet pair: its switches run in weak inversion, so sd sits a
  threshold below the gates and moves by the two switches' threshold difference (tens of mV) at every edge, a
  charge comparable to a unit's. Switches that run in triode (low-vt, or more drive) would tie sd to vring and
  vdump instead; not tried. prop_asymmetry stays on signoff/pending.
- dco_step_tb's three pulsed cores shared one up and one dn driver: their load moved the steps (kp 3 up 1.49 ps with
  three cores on it, 1.64 ps with one). Each core now has its own kit drivers, as the detector drives one core.
- The sink mirror's 100 ns of settling came from the bench's own start, not from the ring's: with vring charged from
  0 V through the feed's boost, sg was still 2.5 mV (about 4 % of the sink current) off 160 ns after the release
  (kp 0 core, 20 ps steps, extracted). From an operating point with vring held at its running value and the ring
  held (.ic, released at 0.2 ns), sg stays within 0.54 mV and is within 0.1 mV of its final value after 25 ns,
  pcas within 1 mV. dco_step_tb now starts there and pulses at 25 ns, with the phase drift over the 10 ns before
  the first pulse checked (at most 0.015 ps, ss kp 7); 10 ps steps read within 1 % of 5 ps steps at kp 0 and 7.
- An ideal 1.36 uA, 1.5 ns pulse (four units' charge) into the drawn core's vring at 800 MHz gives 1.70 / 1.67 ps
  up / dn (tt, extracted): the drawn ring makes 0.42 ps of a 0.52 fC unit, not the 0.5 ps the unit was sized for
  at 0.75 MHz/uA, and its up and dn responses differ by 2 % on their own.

## DCO noise budget

The model bench prints the plan's four budget figures at every corner, each a row: the ring's own L(1 MHz)
(ring_l_1mhz_dbc, at most -103 dBc/Hz) and its 1/f^3 corner (ring_corner_khz, at most 200 kHz), from the ISF of 20
charge kicks and .noise at 24 bias points of the cycle; the feed's white floor over the ring's L(1 MHz)
(feed_white_over_ring_db, at most 3 dB) and its 1/f corner (feed_corner_khz, at most 200 kHz), from a fit
S(f) = W (1 + fc / f) of .noise of the current into vring, held at its 800 MHz voltage at the lock codes, turned into
phase noise by the ring's measured gain. W is the floor of that fit, not S(1 MHz), which is W (1 + fc / 1 MHz).

- The feed's fit read 1 kHz to 10 MHz at one point a decade. It never saw the white floor, which the spectrum reaches
  above about 50 MHz at tt, and it took the band filter's 1/f^2 tail under 10 kHz for flicker: 16.6 pA/rtHz with a
  9.5 MHz corner, against a floor of 12.8 to 13.5 pA/rtHz (.noise at five points a decade up to 1 GHz), and the
  spectrum lay up to 15 dB from the fit. The fit now reads 100 kHz to 100 MHz at five points a decade, from a decade
  under the loop's bandwidth to the model's Nyquist at ck_sd: 12.81 pA/rtHz and 16.8 MHz at tt, the spectrum within
  1.8 dB of the fit. With that reading the model's jitter is 79.1 / 22.8 / 290.0 ps (tt / ss / ff) against 73.6 /
  22.9 / 370.1 ps before (`signoff sim` model at each corner on the feed before its rebuild; schematic feed,
  extracted dco_core). The fit now fails
  on a spectrum that rises with frequency, too few points or a bad value, where it set a negative flicker to zero; a
  ring bias point whose noise falls towards low frequencies fails too (tests/test_noise_budget.py).
- The kit's xhigh_po resistor body, whose value depends on its voltage, is noiseless in ngspice, so the feed's .noise
  left out every such resistor's 4kT/R (its heads, and the high_po and generic_po bodies, are plain resistors).
  The model bench's feed deck now sets beside each a plain resistor of its value and one of minus its value,
  noiseless, so that the pair adds 4kT/R and no conductance, the value read by .op of a copy of the resistor at the
  same node voltage and the corner's temperature. The budget script counts each body instead from a current source's
  transfer to vring; both give the same feed figures (19.9 MHz at tt), and counted that way a resistor head's 4kT/R
  agreed with ngspice's own noise of that head (ff, -40 C). The band DAC's 4 Mohm gate filter is 17 to 21 % of the
  DCO's noise at 100 kHz and 1 % at 1 MHz, but its 1/f^2 tail (7.1 pA/rtHz at vring at 1 MHz, tt) alone fits as a
  1.0 MHz corner over the 12.4 pA/rtHz floor: the budget's 200 kHz needs it under 2.2 pA/rtHz, about three times the
  capacitance. With the bodies the feed's corner reads 19.9 / 11.6 / 38.4 MHz (tt / ss / ff) against 16.8 / 9.6 /
  32.6 MHz without, and the model's jitter is 83.7 / 32.3 / 709.8 ps; at ff the model no longer holds lock
  (model_lock_held 0) and its cold lock takes 34.9 us against 25 (`signoff sim` model at each corner, on the feed
  before its rebuild).
- The ring's 1/f^3 corner took the flicker of the whole current into p1 as one source modulated over the cycle.
  The devices' flickers are independent, and the chain's NMOS and PMOS and the latch devices are noisy in different
  parts of the cycle, where the ISF has opposite signs, so as one source they cancelled. The ring noise deck now
  writes every device's part, each device's flicker reaches the phase through its own ISF-weighted mean, and the
  squares add: 270.7 / 307.4 / 450.7 kHz (tt / ss / ff, model bench) against 26.9 / 5.7 / 158.5 kHz by the old sum,
  over the budget's 200 kHz at every corner. At ff the largest parts are the chain's xp1 (187 kHz), the latch's
  xln1 (161 kHz) and the chain's xn1 (98 kHz). The old sum was a small difference of large terms: two runs of it at
  tt gave 26.9 and 17.5 kHz (model bench; budget script, whose kicks are spaced from an unpulsed core alone), where
  the new one gives 270.7 and 276.2 kHz. With both readings mended the model's jitter is 86.0 / 32.2 / 543.0 ps, and
  at ff it still loses lock, with a cold lock of 34.9 us (`signoff sim` model at each corner, on the feed before its
  rebuild). Not mended here: the ring's devices are dco_core's.

On the rebuilt feed (dac_int's PMOS units on a filtered gate, every DAC filter bypassed only while cal is high) the
model bench gives the ring's L(1 MHz) as -104.9 / -103.9 / -104.0 dBc/Hz with a 1/f^3 corner of 269.9 / 307.4 /
451.1 kHz, the feed's white floor -0.4 / -1.9 / -1.3 dB from the ring's with a 1/f corner of 1243.5 / 972.2 /
1630.6 kHz (the spectrum within 5.1 / 4.5 / 5.8 dB of the fit), and the model's jitter 4.5 / 3.5 / 7.2 ps (tt / ss /
ff; `signoff sim` model at each corner). Both corners miss the budget's 200 kHz at every corner.

Each source's share of the DCO's noise at 100 kHz and 1 MHz, by device from one .noise of bias_gen, dac_band and
dac_int at the lock codes (band nearest 800 MHz at 64 units), with the xhigh_po bodies counted by hand; the ring's own
noise is the same script's kick and .noise run. This release's run: the band filter at 32 Mohm and prop_pulse's dn
pair in low-vt nfets (the table that stood here, on the 4 Mohm filter, had the filter's body at 72 to 79 % of the
DCO's noise at 100 kHz; it is now 10 to 14 %).

Made by `make noise-budget` (signoff sim model/noise_budget.toml noise_budget at each corner; bias_gen, dac_band and dac_int as schematics, dco_core extracted). Each cell: L in dBc/Hz at 800 MHz (share of the DCO's total).

| source | tt_027C_1v80 100 kHz | tt_027C_1v80 1 MHz | ss_105C_1v71 100 kHz | ss_105C_1v71 1 MHz | ff_n40C_1v89 100 kHz | ff_n40C_1v89 1 MHz |
|---|---|---|---|---|---|---|
| ring (dco_core's own) | -79.2 (58 %) | -104.0 (54 %) | -78.4 (70 %) | -103.2 (62 %) | -76.9 (62 %) | -102.6 (60 %) |
| bias_gen | -95.6 (1 %) | -137.2 (0 %) | -98.9 (1 %) | -140.2 (0 %) | -91.6 (2 %) | -133.7 (0 %) |
| dac_band: local feed | -116.6 (0 %) | -156.1 (0 %) | -117.9 (0 %) | -157.6 (0 %) | -115.0 (0 %) | -154.4 (0 %) |
| dac_band: filters (switches, resistor heads) | -130.2 (0 %) | -170.1 (0 %) | -133.8 (0 %) | -173.8 (0 %) | -126.8 (0 %) | -166.8 (0 %) |
| dac_band: cells | -83.8 (20 %) | -105.0 (42 %) | -84.6 (16 %) | -105.6 (36 %) | -83.2 (15 %) | -104.7 (36 %) |
| dac_int: units and the modulator unit | -95.0 (2 %) | -115.8 (4 %) | -96.5 (1 %) | -117.1 (3 %) | -93.7 (1 %) | -114.8 (4 %) |
| dac_int: filter (switches, resistor heads) | -135.8 (0 %) | -175.8 (0 %) | -140.0 (0 %) | -180.0 (0 %) | -132.4 (0 %) | -172.4 (0 %) |
| dac_int: local feed and bias | -108.0 (0 %) | -149.5 (0 %) | -111.5 (0 %) | -152.5 (0 %) | -104.4 (0 %) | -146.5 (0 %) |
| bias_gen: resistor bodies, 4kT/R by hand | -111.9 (0 %) | -152.1 (0 %) | -114.2 (0 %) | -154.5 (0 %) | -109.4 (0 %) | -149.5 (0 %) |
| dac_band: filter resistor bodies, 4kT/R by hand | -84.5 (17 %) | -124.5 (0 %) | -86.3 (11 %) | -126.3 (0 %) | -82.7 (16 %) | -122.7 (1 %) |
| dac_int: filter resistor bodies, 4kT/R by hand | -93.3 (2 %) | -133.3 (0 %) | -96.9 (1 %) | -136.9 (0 %) | -89.9 (3 %) | -129.9 (0 %) |
| the whole DCO | -76.8 | -101.3 | -76.8 | -101.1 | -74.8 | -100.3 |
| bias_gen with dac_int's bias inputs held (its path through dac_band) | -97.6 (1 %) | -139.2 (0 %) | -100.9 (0 %) | -142.1 (0 %) | -93.5 (1 %) | -135.6 (0 %) |

| figure | tt_027C_1v80 | ss_105C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| ring L(1 MHz), dBc/Hz (budget <= -103) | -105.0 | -104.4 | -104.1 |
| ring 1/f^3 corner, kHz (<= 200) | 281.6 | 298.8 | 424.4 |
| feed white floor over the ring's, dB (<= 3) | 0.2 | -1.0 | -0.6 |
| feed 1/f corner, kHz (<= 200) | 119.2 | 85.4 | 178.6 |
| the same without the xhigh_po bodies, dB | 0.3 | -0.9 | -0.4 |
| the same without the xhigh_po bodies, kHz | 37.2 | 23.9 | 61.5 |
| feed spectrum's worst distance from its fit, dB | 0.9 | 1.2 | 1.1 |

Largest devices (share of the DCO's total at 100 kHz / 1 MHz):

- tt_027C_1v80 (band 39, 64 units, 0.675 MHz/uA): xband.xb5_mirror 11 / 24 %; xband.xgate_r body 14 / 0 %; xband.xbase_mirror 6 / 13 %; xband.xpcas_r body 3 / 0 %; xband.xb2_mirror 1 / 3 %; xint.xgate_r body 2 / 0 %
- ss_105C_1v71 (band 51, 64 units, 0.580 MHz/uA): xband.xb5_mirror 8 / 16 %; xband.xgate_r body 10 / 0 %; xband.xbase_mirror 4 / 9 %; xband.xb4_mirror 4 / 8 %; xband.xpcas_r body 1 / 0 %; xband.xb1_mirror 0 / 1 %
- ff_n40C_1v89 (band 29, 64 units, 0.760 MHz/uA): xband.xbase_mirror 5 / 13 %; xband.xb4_mirror 5 / 12 %; xband.xgate_r body 11 / 0 %; xband.xb3_mirror 3 / 6 %; xband.xpcas_r body 5 / 0 %; xint.xgate_r body 3 / 0 %

On the 4 Mohm filter (the run before this release's) the list read:

- The band DAC's 4 Mohm gate filter sets the feed's corner with its own 4kT/R: its body is 72 to 79 % of the DCO's
  noise at 100 kHz and 8 to 14 % at 1 MHz, about 7 pA/rtHz at vring at 1 MHz at tt, falling as 1/f above the
  filter's pole. Without the bodies the feed's corner would read 281 / 210 / 403 kHz. The budget needs that tail
  more than three times smaller in amplitude (about three times the capacitance, or ten times the resistance), and
  the band cells' own flicker (the b5, b4 and base mirrors; 33 to 40 % at 1 MHz) then still leaves a corner of 210 to
  403 kHz. dac_int's units and modulator unit are 2 to 3 % at 1 MHz, its own filter's body under 0.1 %, and bias_gen 5 %
  or less at 100 kHz and nothing at 1 MHz: with dac_int's units on a filtered gate, bias_gen's noise no longer
  reaches vring through dac_int.
- The ring's own noise is 44 to 55 % of the whole at 1 MHz, and its corner misses at every corner.
- The whole DCO is -100.4 / -100.5 / -99.2 dBc/Hz at 1 MHz with both corners, against the plan's -100 for ring and
  feed together; the model bench's dco_noise row reads the white parts alone (-102.1 / -101.8 / -101.6 dBc/Hz).
- `make noise-budget` runs model/noise_budget.py at each corner through signoff (80 to 119 s of CPU a corner) and
  writes the table to build/noise_budget/table.md; it is not part of CI. On the feed before its rebuild it gave
  the nb diode (xm6) and pb sink (xm7) of bias_gen 56 to 70 % of the DCO's noise at both offsets, three quarters or
  more of bias_gen's part reaching vring through dac_int's unfiltered mirror from pb (held off dac_int, bias_gen's
  part fell by 6.1 to 7.6 dB), and the band filter's body 17 to 21 % at 100 kHz; the whole DCO was -62.2 / -64.7 /
  -59.5 dBc/Hz at 100 kHz and -90.4 / -92.4 / -88.0 at 1 MHz.

The ring's own 1/f^3 corner stays at 280.5 / 299.2 / 425.3 kHz after three attempts on the ring (DCO core, Ring
flicker): one reached 123.6 kHz at ss on a drawn core, but each lost the model bench's dt_p at ff. At ff over half
the corner comes from the latch nfets' fight with each rise (xln1's own flicker and the larger ISF that the slower
rise gives xp1) and most of the rest from the chain nfet's current density in the fall; the latch nfets also hold
the stages' duty cycles, and with them weakened a prop pulse moves the frequency for tens of nanoseconds.

- The ring's kick fit chooses its recovery time constant from 0.3, 0.5, 0.8 and 1.2 cycles, and in every kick run
  read (every ring tried, every corner) it chose 1.2, the grid's top. A grid reaching to 4.0 cycles chose 4.0 at tt
  and moved the ring's L(1 MHz) from -105.0 to -99.4 dBc/Hz, its corner from 281 to 79 kHz and the model's jitter
  from 2.7 to 5.5 ps (`signoff sim` model at tt): with the kicks 3.4 cycles apart, a recovery longer than their
  spacing trades against the permanent shifts that the fit is for, so the fit cannot tell them apart. The grid
  stays as it was; a fit that can read a longer recovery needs kicks spaced further apart (more CPU), and the
  figures rest on a recovery at the grid's edge (listed on signoff/pending).
- `make noise-budget` stopped in model/noise_budget.py, which asked the dt_p deck for no kp at all (an index error
  in the kp lines); it now asks for kp 0 and reads only the unpulsed core's frequency.

### The dt_p deck's slots

The dt_p deck (model.characterise) steps one core through the kps in Gray order beside an unpulsed core, a slot
of 52 ns a kp: kp set 30 ns before an up pulse, a dn pulse 11 ns after it. The loop bench had read kp 7 in the
first slot (150 ns) at up / dn 3.98 / 4.05 ps and in the second, after kp 1, at 3.88 / 3.59 ps (tt), and the first
slot was taken for the unsettled one. Scratch runs of the deck at tt (drawn core, 914.7 uA, 1.37 ns pulses, the
model bench's header; schematic bias_gen) say it is the other way round:

| deck (kps by slot at 150, 202, 254 ns ...) | kp 7 up / dn by slot, ps |
|---|---|
| 7, 7, 7: kp held, no lead-in | 3.724 / 4.256, 3.727 / 4.130, 3.717 / 4.158 |
| 7, 7, 7 after one unread lead-in slot at 98 ns | 3.716 / 4.225, 3.725 / 4.135, 3.703 / 4.154 |
| 1, 7, 1 (kp 7 30 ns after a turn of 6 units) | kp 7 3.645 / 3.590; kp 1 0.988 / 1.080 and 0.992 / 1.085 |
| 1, 7, 7, 7, 7 (kp 7 30, 82, 134, 186 ns after the turn) | 3.645 / 3.590, 3.714 / 3.840, 3.709 / 3.941, 3.730 / 4.126 |

- Held at one kp, the first slot's dn reads 3.0 % above the mean of the next two (which differ by 0.7 %), and up
  within 0.2 %. An unread lead-in slot at the first kp, one slot (52 ns) before the first read and inside the
  150 ns that the bias takes anyway, left it 2.2 % above (0.5 % between the next two), at no cost in CPU (the
  model bench's dt_p deck 207.0 s against 223.6 s at tt, on a loaded machine). At ss it stopped the deck with
  "timestep too small" at the first read's up pulse (150 ns), with kp 0 or kp 1 first and with the slot moved
  to 153 ns (scratch runs on the model bench's ss header, 950.3 uA, 1.87 ns pulses), as the stepped deck once
  stopped at its second slot (Loop model). For under 1 % the lead-in was taken out again: the first slot is the
  deck's best-settled one, not its worst.
- A kp bit's turn is what the reading does not survive. Units that join the sink side pull their drains from
  vdump (1.09 V) to the cascode's source (0.30 V), and their gate-drain charge pulls the sink mirror's gate sg
  down 25.4 mV, from which it recovers with a time constant of about 75 ns (6.0 mV left 128 ns after a 6-unit
  turn; scratch run, node sg of the pulsed core). The dn step follows sg: 13 % low 30 ns after the turn, 0.3 %
  low 186 ns after it. Units that leave the sink side push sg up: kp 1 read dn 1.182 ps 30 ns after a turn from
  kp 7, against 1.080 held. Up moves by 2 % at most. So the loop bench's second-slot kp 7 (3.59 ps dn at tt) is
  the unsettled reading and its first-slot one the settled one.
- In the model bench's Gray order each slot but the first is read 30 ns after a turn of 1, 2 or 4 units, so its dn
  steps carry errors of a few % to about 10 % (kp 6, read after 4 units joined: dn 3.306 ps, 9 % under the 3.63 ps
  that 7 of kp 7's 8 units give at its held 4.15). Settling each turn to 1 % takes about 200 ns against the 30 ns,
  which would more than double the deck (the model bench's CPU would grow by more than half); eight cores, each held
  at its kp, cost 482 s at tt against the deck's 177 s (Loop model, dt_p, way 2). The Gray order now starts at the
  loop's default kp (KP_DEFAULT, 1), which the loop tracks with, so that kp is read held from the start, and runs
  downwards, 1, 0, 4, 5, 7, 6, 2, 3, one bit a turn. Upwards (1, 3, 2, 6, 7, 5, 4, 0) kp 0 came last, after four
  units left, and read up / dn 0.352 / 0.599 ps at ss (model bench): on kp 0's single unit the turn's error is
  largest, so the four-unit turns now fall on kp 4 and 2. The other kps keep the turn's error (listed on
  signoff/pending): kp 7, the acquisition's, now read after two units joined, gives 3.700 / 3.851 ps at tt (model
  bench) against about 3.72 / 4.14 ps held, dn 7 % low.
- The loop bench reads kp 1 and 7, kp 7 after kp 1's slot, so its kp 7 is the unsettled one; kp 7 alone, in
  the first slot, is the held reading, and it saves the kp 1 slot.
- The reading has a scatter of its own of some 50 fs: kp 1 held in the first slot read up / dn 0.988 / 1.080 ps in
  a scratch deck at 914.70 uA (kp 7 next) and 0.994 / 1.006 ps in the model bench's deck at 914.54 uA (kp 0 next,
  `signoff sim` model at tt), two decks alike up to the next kp turn at 172 ns, just after the read window (to 171.2 ns).
  On kp 7's steps that is about 1 %, on kp 0 and 1 up to 7 %; the trap steps are at most 20 ps.

### The model bench on the temperature-compensated bias

`signoff sim` model at each corner on the merged tree (bias_gen on high_po resistors with a low-vt reference mirror,
the loop model's run() with the tracking terms, the logic with its slew gear built off; dt_p in the Gray order down
from kp 1; extracted dco_core, the rest schematic; the characterisation's decks carry no wire loads of the top, so
the floorplan does not reach this bench). The DAC currents at the 800 MHz vring moved by -0.1 / -0.2 / -1.6 % (base
254.47 / 218.72 / 298.17 uA; tt / ss / ff). The parameter sets in tests/cases are these runs' own.

| figure (model) | tt | ss | ff | the release's CI run |
|---|---|---|---|---|
| jitter, worst of four seeds, ps | 2.83 | 2.49 | 4.81 | 2.69 / 2.57 / 3.67 |
| jitter with the DCO 3 dB noisier, ps | 5.18 | 4.70 | 9.31 | 5.32 / 5.02 / 7.29 |
| bandwidth, MHz | 0.92 | 1.54 | 0.63 | 0.99 / 1.34 / 0.81 |
| bandwidth with the DCO 5 dB quieter, MHz | 1.12 | 2.30 | 0.77 | 1.47 / 1.93 / 1.13 |
| loop gain at kp 1 | 0.238 | 0.265 | 0.152 | |
| cold lock (phases), us | 23.91 (22.13) | 22.85 (22.85) | 24.11 (24.11) | 23.99 / 22.97 / 23.93 |
| relock (stretch 5 us), us | 7.51 | 6.09 | 5.77 | 5.77 / 7.97 / 5.43 |
| loss of reference, periods | 2.872 | 2.870 | 2.873 | 2.87 |
| ring L(1 MHz), dBc/Hz; 1/f^3 corner, kHz | -105.04; 281.8 | -104.38; 299.2 | -104.09; 424.9 | |
| feed white over ring, dB; 1/f corner, kHz | 0.18; 118.7 | -0.96; 86.0 | -0.56; 178.3 | |
| spur over fractions, dBc | -55.8 | -59.0 | -54.3 | |

- The jitter at ff rose by 1.14 ps, and the loop gain fell to 0.152. The loop model on the parameter sets alone
  (model.analysis, the bench's seeds) parts it: the release's ff set 3.67 ps, with this run's figures but the
  release's dt_p 3.98 ps (loop gain 0.191), this run's set 4.81 ps (0.152); at tt 2.69, 2.88 and 2.83 ps. So at ff
  0.83 ps comes from dt_p: kp 1, now read held in the first slot, gives up / dn 1.000 / 0.900 ps against 1.057 /
  1.065 after a turn. dco_step_tb, which holds each kp on a core of its own, reads kp 1 at ff at 0.908 / 0.844 ps,
  dn over up 0.930, against 0.900 held and 1.008 after the turn (at tt 1.010 against 1.030 and 1.023, at ss 1.053
  against 1.084 and 1.079): the held reading is the one that agrees. The former second-slot reading erred with dn
  high, against the sign that a unit joining gives (dn low), so at ff its error is not the turn's; its cause is
  not found.
- On bias_gen's former xhigh_po reference (the same bench before this merge) the rows read jitter 2.70 / 2.55 / 4.26
  ps, loop gain 0.233 / 0.254 / 0.170, cold lock 24.13 / 23.11 / 21.87 us and relock 5.73 / 6.31 / 5.53 us, with
  kp 1 at ff 1.047 / 0.983 ps. The model's jitter moves by a few % with dt_p changes under the reading's scatter: a
  tt set within 0.1 % of another in every dt_p read 2.76 against 2.70 ps on the same loop model. Relock moves by
  microseconds: 7.57 us at tt with the deck's former order, 5.81 with a lead-in slot, 5.79 with the order down
  from kp 1 (all three on the former bias_gen), 7.51 on this one; cold lock read 21.87 to 24.13 us over these runs.
  Neither was parted further.
- CPU of the bench (its own record): 258.2 / 252.9 / 248.2 s, the dt_p deck 112.7 / 109.2 / 110.4 s of it, on
  a lightly loaded machine; the same bench at tt recorded 435.3 s (dt_p 223.6 s) earlier beside other
  simulations on the machine. The dt_p deck's length (536 ns) and pulses are as before.

## Crossing runs

Each block's shortest bench, and every bench on the drawn dco_core, ran once at the specification's crossings
(`make crossings`, benches/crossings.toml): A ss -40 C 1.71 V with res and cap high, B ff 105 C 1.71 V low, C ss
105 C 1.71 V with res and cap low (passives against transistors), D ff -40 C 1.89 V with res and cap high. Every
figure below is `signoff sim` of benches/crossings.toml at the crossing and its own temperature, schematic blocks
with the extracted dco_core. The benches that hold bias_gen (bias_gen_tb, dac_tb, dac_ratio_tb, dco_headroom,
dco_top_tb, dco_fixed_codes) are on bias_gen as of commit 7d51d58 (high_po resistors, whose temperature coefficient
ngspice applies, and the low-vt reference mirror), run twice on it with the same figures; the others hold no bias_gen (cosim_tb, div_tb, restore_tb,
out_buf_tb, dco_tb, dco_core_tb, dco_step_tb and bbpd_tb feed their blocks from bench sources).
The first crossing runs, made before the feed was rebuilt, dco_core drawn and bias_gen compensated, found bias_gen's
current at A 7.11 uA (floor 7.5), dac_int's unit collapsed there (band LSB over unit 27.6), a top frequency of
747 MHz at A (759.1 MHz on the rebuilt feed), dco_headroom's ring stuck at vring 1.069 V at C and dco_tb's window
void at A; the other benches met. On bias_gen as of commit 13601dd (xhigh_po resistors, which ngspice holds flat
in temperature) and again as of 25a16d7 (its nodeset seeds only) the bias_gen benches read: iref 9.251 / 10.820 /
11.735 / 8.730 uA (A / B / C / D), band LSB over unit 12.074 / 11.975 / 11.992 / 11.995, dco_headroom 1.2974 /
1.0794 / 1.2639 / 1.1472 V at the top code and 931.5 / 1193.1 / 1120.7 / 994.0 MHz, dco_top_tb 843.0 MHz at A, and
dco_fixed_codes drift 0.765 / 1.288 / 2.537 / 0.458 band steps and supply 12.41 (missed) / 0.593 / 0.761 / 0.582 %
per 100 mV.

| bench | A | B | C | D |
|---|---|---|---|---|
| cosim_tb ones_preset | 80 | 80 | 80 | 80 |
| bias_gen_tb iref (7.5 to 12.5 uA), bias_ok delay | 9.527, 0.795 us | 10.435, 0.563 us | 12.199, 0.628 us | 8.370, 0.692 us |
| dac_tb band LSB over unit, 2-unit step settle (%) | 12.077, 100.01 | 11.975, 99.996 | 11.992, 100.01 | 11.994, 100.00 |
| dac_ratio_tb band LSB over unit | 12.077 | 11.975 | 11.992 | 11.994 |
| div_tb period and count | met | met | met | met |
| restore_tb duty (%) | 50.04 | 50.10 | 50.21 | 49.95 |
| out_buf_tb quiet, empties, duty (%) | 1, 1, 49.40 | 1, 1, 50.29 | 1, 1, 50.14 | 1, 1, 50.04 |
| dco_headroom vring_top (V), unit error, top frequency | 1.3044, -0.54 %, 953.1 MHz | 1.0684, -0.23 %, 1166.3 MHz | 1.2774, -0.84 %, 1146.8 MHz | 1.1387, -0.20 %, 960.4 MHz |
| dco_top_tb band 63, integral DAC empty (CI row at A) | 863.5 MHz | | | |
| dco_tb held, started, f_low, run's end | 1, 1, 237.96 MHz, 55 ns | 1, 1, 375.33 MHz, 50 ns | 1, 1, 329.72 MHz, 50 ns | 1, 1, 265.70 MHz, 55 ns |
| dco_core_tb frequency at its 1.0 mA feed (MHz) | 773.86 | 931.87 | 829.77 | 869.12 |
| dco_step_tb prop_step, prop_match (%) | +28.57, +13.70: both missed | -1.32, -4.56 | +10.97, +5.48: missed | -13.01, +1.22 |
| bbpd_tb wrong decisions | 0 | 0 | 0 | 0 |
| dco_fixed_codes drift (band steps), supply (% per 100 mV) | 0.896, 1.343: missed | 1.548, 0.612 | 0.160, 1.014: missed | 0.498, 0.644 |
| startup | cannot run | cannot run | cannot run | cannot run |

- out_buf_tb's row is its rerun on out_buf's own gate latch (Level restorer and output buffer, The gate's first
  high phase at ss -40 C); on the kit's latch it read 49.25 / 50.19 / 50.03 / 49.95 %, quiet and empties met.
- The table is the run on dac_band's 17 base cells. On 13 (the search's residual and the pull-in's reach, above),
  dco_headroom alone was rerun at A (`signoff sim` benches/crossings.toml): top frequency 919.4 MHz, vring at the top
  code 1.2936 V, a 16.4 mV margin, unit error -0.50 %; dco_top_tb reads 827.75 MHz there (signoff sim). The other
  crossing runs, dco_fixed_codes among them, were not rerun on 13 cells.
- Top frequency at A: 953.1 MHz at the top code (dco_headroom), with vring there 1.3044 V against the 1.31 V of
  vring_headroom, a 5.6 mV margin (931.5 MHz and 1.2974 V, a 12.6 mV margin, on bias_gen as of 13601dd, whose iref
  there was 9.25 against 9.53 uA). CI holds it by the row range_high_floor_ss_n40C (at least 800 MHz, ss corner at
  -40 C): dco_top_tb runs the ring on band 63 with the integral DAC left out, a floor of the top frequency since the
  integral units only add current, 863.5 MHz (843.0 on 13601dd) in 6.0 to 6.3 CPU-seconds (`signoff sim` of
  signoff/pundex.toml, ss_105C_1v71 at -40 C; 8.9 s on a loaded machine). The top code itself did not fit the 10
  CPU-seconds: dac_int's 640 devices cost about 20 s of transient CPU even standing still. A scratch deck (on
  13601dd) that held both DACs on a node following vring's mean through two 2 ns poles, and copied their current
  into vring, read 929.3 MHz (vring 1.2967 V) against dco_headroom's 931.5 MHz in 36 s of CPU; with the DACs on a
  fixed 1.297 V the run still took 25 s (19 s with KLU), against 4 s for the ring alone.
- dco_headroom at C now starts and runs (1146.8 MHz; 1120.7 MHz on 13601dd): the ring is held to 10 ns with vring
  clamped at 1.2 V and the feed settled from the operating point on (en high from the start, as the top's
  sequencing releases the ring only after bias_ok), which the feed noise work had already put in; the earlier
  stuck run was on the deck before it.
- dco_tb's window at A: the 300 uA core ran at 238 MHz, so 37 to 50 ns held three rising edges of the four needed,
  and the 830 uA core (642 MHz) reached its ninth at 50.5 ns. The run now lasts until each core's window holds its
  edges: it stops at 50 ns, counts each core's rising edges after 37 ns, and resumes 5 ns at a time, up to 100 ns
  (tests/test_dco_tb_window.py runs those lines on sources of known frequency). At A and D it ends at 55 ns, at
  the three CI corners, B and C at 50 ns as before. f_low at A, 237.96 MHz, agrees with a 120 ns scratch run
  (238.0 MHz from 37 ns on).
- dco_tb's held check at A then read 0.152 V against 0.3 V: the held levels form only once vring passes about
  1.11 V there, which the boost reaches at 12.2 ns (differential 0.15 V at 12.0 ns, 1.01 V at 12.6 ns). First
  attempt: the late cores' boost to 12.5 ns, so that vring rose past that level sooner; it held, but dco_tb then
  took 88.3 s of CPU at ff against 76.9 s (the same deck run outside signoff, both on a shared machine), so it was
  dropped. Kept: the check is the last 0.3 ns before the release (12.6 to 12.9 ns), the state that the ring starts
  from; held_low_min 1.023 V at A.
- dco_step_tb misses at A (prop_step +28.57 %, prop_match +13.70 %) and C (prop_match +5.48 %). A scratch charge
  deck (the drawn dco_core with its ring held, vring forced to its 800 MHz value, pb and nb from 10 uA as in
  dco_step_tb, the detector's pulse width of the corner through two kit inverters, pulses 40 ns after the start;
  ngspice with signoff's settings) gave at kp 7 up / dn 5.81 / 6.67 fC at A (vring 1.27 V, 1.868 ns), 6.08 / 6.65
  fC at C (1.115 V, 1.958 ns), 4.76 / 4.95 fC at tt (1.07 V, 1.40 ns), 4.82 / 4.81 fC at B and 3.83 / 3.86 fC at
  D: a unit's pulse current up / dn is 0.389 / 0.446 uA at A and 0.388 / 0.424 uA at C against 0.425 / 0.442 at
  tt. So at the two slow crossings the up units lose 9 to 12 % of their current: through a pulse the up cascode
  (xsc) keeps 0.10 V of vsd (sm - su) at A and C, against 0.34 V at tt, 0.32 V at B and 0.47 V at D, since vring
  at 1.27 V (A), or the source units' 0.35 V of vsd (C, against 0.21 V at A and 0.30 V at tt), leaves the stack
  too little of 1.71 V. The mean step follows the detector's pulse, 1.868 ns at A against about 1.40 ns at tt:
  the kp 1 charge is 31.8 % over tt's for 33 % more width. dco_step_tb feeds prop_pulse from ideal 10 uA sources,
  where bias_gen gives 9.53 uA at A. Listed on signoff/pending; prop_pulse was not changed here.
- dco_fixed_codes (as of commit 1909556, its own start bracketing 800 MHz) misses its supply row at A and C: 1.343
  and 1.014 % per 100 mV (at most 1; 1.263 and 1.075 with the bench as of 54a8346). By the bench's own split the
  feed moves 1.307 / 1.275 % per 100 mV there, of which bias_gen's pb copy moves 0.493 / 0.630 %; the rest
  is the DACs' own mirrors, which see vdd directly ("Temperature and supply"), against 0.864 % at the CI ss corner.
  Not mended here: it is bias_gen's and the DACs' (listed on signoff/pending). The history: on bias_gen as of
  13601dd A read 12.41 % per 100 mV, because at 5 % below 1.71 V (1.6245 V) its reference fell to 8.16 uA from 9.25
  (bias_gen_tb with the supply at 1.6245 V); an operating point of that bias_gen alone (pb copy into 0.9 V) put
  xm2's vds (pref - core) at 15 mV at 1.71 V and 5 mV at 1.6245 V, with drive 8 mV under vdd, the headroom limit
  that the low-vt reference mirror of 7d51d58 answers (pref 0.23 V over core there). On 25a16d7 the bench with the
  400 MHz lock codes gave no value at A: its 400 MHz ring run at 382 uA moved 2.78 % across its window ("ring: not
  settled"). That run started vring at 0.958 V by its .ic, where the ring runs at 1.095 V: the ring sat still until
  the feed had lifted vring to about 1.19 V (first cycle 5.2 to 12.9 ns), then ran fast and settled from above,
  529 MHz falling to 300.4 MHz by 33 ns, the end of the run (its own .dat). On 7d51d58 the run at A gives its value.
  The 400 MHz codes' drift (printed, no row): 4.58 / 5.19 / 4.36 / 5.63 band steps (A / B / C / D).
- startup cannot run at a crossing: its 800 MHz vring and its ring table (tests/cases/params_CORNER.toml) exist for
  the three CI corners only, and it stops with "no 800 MHz vring for corner". Listed on signoff/pending.
- dac_ratio_tb's only row sits at -40 C, so its first crossing runs at B and C ran at -40 C; make crossings now
  holds each run at the crossing's own temperature (`--at temp=`).
- dco_core_tb at A reads 773.86 MHz at its fixed 1.0 mA feed (vring 1.2475 V): the ring is slowest cold and slow,
  and the loop there locks 800 MHz at 1074 uA (dco_step_tb's calibration), within the feed's 1246 uA at the top
  code (dac_tb, 13601dd).
- CPU of each crossing run (`signoff sim`, user seconds, two runs at a time on a shared machine; A / B / C / D):
  cosim_tb 20.8 / 17.8 / 18.9 / 22.4, bias_gen_tb 3.0 / 3.0 / 2.5 / 2.6, dac_tb 50.4 / 44.1 / 34.7 / 58.5,
  dac_ratio_tb 4.3 / - / - / 3.8, div_tb 181.6 / 221.7 / 159.7 / 196.9, restore_tb 20.6 / 18.7 / 17.7 / 18.7,
  out_buf_tb 28.7 / 30.2 / 34.2 / 37.6, dco_headroom 76 (wall) / 46.7 / 76 (wall) / 66.0, dco_tb 73.8 / 68.9 /
  56.8 / 53.2, dco_core_tb 8.1 / 7.0 / 6.4 / 6.4, dco_step_tb 77.5 / 63.2 / 67.0 / 64.0, bbpd_tb 81.1 / 69.2 /
  64.8 / 63.6, dco_fixed_codes 27.2 / 30.0 / 22.3 / 24.1. The second runs, on a quieter machine: bias_gen_tb 1.4 to
  1.5, dac_tb 26.9 / 20.1 / 23.3 / 36.6, dco_headroom 38.0 / 31.2 / 32.1 / 39.4, dco_fixed_codes (with the 400 MHz
  codes) - / 41.4 / 31.7 / 37.3. On 7d51d58: bias_gen_tb 1.4 to 1.7, dac_tb 26.9 / 27.1 / 25.7 / 36.6, dac_ratio_tb
  2.7 / 2.6 / 2.4 / 2.3, dco_headroom 37.6 / 43.1 / 39.4 / 40.9, dco_fixed_codes 42.6 / 43.6 / 33.0 / 33.4 (43.5 /
  45.3 / 37.5 / 37.4 as of 1909556), and
  dco_top_tb 6.0 at A (its only run). dco_tb at the CI corners (tt / ss / ff) took 32.5 / 28.4 / 35.2 s against 32.6 /
  33.0 / 36.7 s for the deck before its window change, run back to back, with the same figures.
