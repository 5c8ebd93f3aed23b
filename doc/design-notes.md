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
