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

## Level restorer and output buffer

- A DCVSL restorer was rejected before simulation: nfet_01v8_lvt carries only 0.24 uA/um at 0.5 V of gate drive
  (tables/gmid), so it cannot overpower a PMOS load at the bottom of the ring's swing. The restorer AC-couples each
  phase onto an inverter held at its own trip point by a replica.
- The first out_buf gave 47.3 % duty. ck carried about 8 fF more than ckb, and the pull-down path was 20 ps faster
  than the pull-up path. Dummy loads on ckb and a narrower last PMOS in the pull-down path give 49.9 % (out_buf_tb).
- ck_rise_ps came out at -1195 ps at ff, because crossings were counted by index from an operating point with both
  outputs high. The 10 % crossing is now taken after a fixed time.

## Divider

- The TSPC flop's output node dipped to 1.07 V at every ck rise while fb was low, moving fb by 30 mV, because the
  precharged node fell too late. Its NMOS went from 1 to 1.5 um; the dip is now to 1.21 V.
- The Johnson ring does not correct itself, so raising N while it runs can lock it into a wrong ratio until the next
  reset. Lowering N is safe, and the logic must raise N only in reset.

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

## Floorplan and R4

- In the R4 deck a time step capped at a tenth of a ck period made fb's second period 15 ck at N = 16: the
  divider's dynamic nodes were integrated too coarsely. The deck keeps 50 steps a ck cycle and checks every fb
  period to within 0.02 ck.
- The first R4 deck found fb in a probe run and then placed ref, 6 CPU-minutes at tt. fb's first edge is now
  predicted from the ck-edge count plus 0.21 ns, and the skews at the pins are checked; both ratios run in one
  process, about 1.5 CPU-minutes a corner.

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

## Logic bench

- Reading each output through the simulator cost about 20 us a signal an event. The bench's top packs every output
  into one word, and the plant applies the outputs it reads at the time of the edge that caused them.
- The first kp check asked for kp 0 in the period lor rose; kp reaches 0 in the third period, through the loop's
  synchroniser. The check now asks for kp 0 before the reference returns, held while lor is high.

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

## Crossing runs

Each block's shortest bench ran once at the specification's crossings (`make crossings`, benches/crossings.toml):
A ss -40 C 1.71 V with res and cap high, B ff 105 C 1.71 V low, C ss 105 C 1.71 V with res and cap low (passives
against transistors), D ff -40 C 1.89 V with res and cap high. These runs were made on the blocks before the feed
noise changes to bias_gen, dac_band and dac_int.

| bench | A | B | C | D |
|---|---|---|---|---|
| cosim_tb ones_preset | 80 | 80 | 80 | 80 |
| bias_gen_tb iref (7.5 to 12.5 uA) | 7.11, missed | 11.26 | 12.22 | 8.50 |
| dac_tb band LSB over unit (16) | 27.6 (unit 0.374 uA) | 16.06 | 15.83 | 16.40 |
| div_tb period and count | met | met | met | met |
| restore_tb duty (%) | 50.04 | 50.10 | 50.21 | 49.95 |
| out_buf_tb quiet and empties | met | met | met | met |
| dco_headroom vring_top (V), unit error, top frequency | 1.222, -0.11 %, 747 MHz | 1.083, -0.08 %, 1273 MHz | void: the ring never ran | 1.131, -0.14 %, 1033 MHz |
| dco_tb held, started, prop_match | void: window too short | 1, 1, 1.23 % | 1, 1, 0.33 % | 1, 1, 0.96 % |
| bbpd_tb wrong decisions | 0 | 0 | 0 | 0 |

- At A bias_gen's reference current is 5 % under its floor and dac_int's unit collapses to 0.374 uA, so the top
  frequency is 747 MHz and range_high would miss at slow and cold. The unit's local mirror and dump follower need
  headroom at cold.
- At C dco_headroom starts the ring with en high from t = 0 and it stuck at vring 1.069 V; held to 60 ns it ran at
  1183 MHz. The top's sequencing holds dco_en until bias_ok, but the bench should hold the ring as dco_tb does.
- At A dco_tb's f_low window of 13 ns holds fewer than four edges at 300 uA, so the run is void.
Each is listed on signoff/pending.
