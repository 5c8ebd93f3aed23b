Design review: second reading of the plan
=========================================

The plan and the specification were read again for failing cases, after the first review (R1 to R9, kept in
the review table). Six cases were found. Each was checked with the shortest run that shows it, where the part
exists. The table keeps the cases that held, with the fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - case
     - failing case
     - severity
     - fix
     - test or run
   * - C1
     - After the band search at 800 MHz fb can lie up to 10 ns from the reference, with up to half a band step
       (about 8 MHz) of residual frequency. The proportional path removes at most 4 ps a cycle and only it
       damps the swing, so acquisition takes tens of microseconds whatever the integral gain, and cold start
       misses 25 us. A sampled estimate of the loop (dt_p 4 ps, 1 MHz a unit, integral steps of 1/64 to 1/2
       unit a cycle, three cycles of latency) settled within 100 ps in none of six such starts within 100 us.
     - high
     - Restart the divider on a reference edge before acquisition, so acquisition starts near alignment, and
       add an acquisition-only proportional term of several integral units.
     - logic_tb's worst_residual cases (half a band step either way, N = 8 and 16) lock in 18.2 to 23.4 us, and
       the model bench's cold_lock is 18.25 / 18.25 / 19.53 us at tt / ss / ff.
   * - C2
     - Fast corner, N = 8, locked in a low band with the gate open. When en falls the logic resets at once,
       so the band returns to 32 and the integral to mid-code, and the ring speeds up while out_buf still
       needs two output edges and a low phase to close. Output phases shrink below 40 % of the period.
     - high
     - Reset band, tcode, kp and ndiv only when en and gate_on are both low, so that the codes hold until the
       gate has closed.
     - logic_tb's disable_with_gate_open holds band, kp and ndiv until gate_on falls, and the gate bench's
       en-fall case at 400 MHz keeps every phase above 49.5 % at each corner.
   * - C3
     - The four-stage ring with crossed feedback has a static state (p0 = n0 = 0, p1 = n1 = 1, p2 = n2 = 0,
       p3 = n3 = 1) that every chain inverter agrees with and only the latches oppose. A symmetric enable
       device starts the ring in it, and a bench that starts from a differential initial condition hides it.
     - high
     - While en is low, en forces p0 low and n0 high (complementary levels on one stage) and holds the ring;
       en high releases it.
     - dco_tb starts the ring with no initial condition after en rises; row ring_starts at every corner.
   * - C4
     - In lock at 800 MHz, DCO noise of -95 dBc/Hz at 1 MHz gives a random walk of about 3 ps a reference
       cycle. The up count over a 64-cycle window then has a sigma near 6 around 32, so a healthy loop leaves
       the +-10 limit in about one window in ten. Lock drops and, under auto_gate, the gate closes and the far
       die loses its clock.
     - high
     - Lock only opens the gate and only en closes it. Once set, lock clears only on lor, a rail, or several
       successive windows outside a limit derived from the DCO noise.
     - logic_tb's long_lock: no drop over 10,000 periods at 800 MHz with the measured DCO noise.
   * - C5
     - Fast corner with a 10 MHz reference, too slow for any band: the reference count changes only every 7
       or 8 clk_div cycles, so lor rises during the search, the search restarts at band 32 on the reference's
       return, and cal_fail is never set.
     - high
     - During the search, lor with reference edges still arriving ends in cal_fail instead of a restart.
       References on both sides of the watchdog's threshold are tested.
     - logic_tb's references at 10, 14.9 and 23.3 MHz at ff and 71.1 MHz at ss each end in cal_fail.
   * - C6
     - out_buf's gate latch and synchroniser had no reset. At power-up the latch can wake at 1 and pass the
       ring's first irregular edges; and if en falls after one output edge has loaded the first synchroniser
       flop, the ring stops with that 1 stored and the gate opens briefly at the next enable.
     - medium
     - rst_n clears both synchroniser flops and the gate latch, and gate_on stays high while any of them holds
       a 1, so the ring runs until they have emptied.
     - out_buf_tb cases quiet_ok (rst_n low at start, gate_en low, clk_out quiet) and empty_ok (a gate_en
       pulse shorter than two output periods); rows gate_quiet and gate_empties.

Review of the drawn loop and of the revised plan
================================================

The landed loop with the drawn dco_core in every bench was read again for failing cases (D1 to D7), with .op and
.noise decks of the feed at tt, the loop model driven on the committed parameter sets, and a CI run on a fresh
clone. The revised plan was then read by a reviewer who had no part in it (E1 to E6). The table keeps each case
with its fix and the test or run that covers it; the results are in the review table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - case
     - failing case
     - severity
     - fix
     - test or run
   * - D1
     - At tt the drawn ring is -104.9 dBc/Hz at 1 MHz with a 27 kHz 1/f^3 corner, but the feed is -102.0 dBc/Hz
       white with a 9.5 MHz 1/f corner (5.9 MHz at ss, 12.5 MHz at ff). dac_int adds most of it on 7 % of the
       current, through its shared chain (nbias from pb, the sum and output mirrors), and the model's jitter is
       73.6 / 22.9 / 370.1 ps.
     - high
     - dac_int's units become PMOS sources on a filtered gate, steered between vring and a dump, with no mirror
       between them and vring; every cascode on a filtered line; area in the cells and the bias chain; a noise
       budget by source.
     - Rows of the model bench at every corner: the ring's L(1 MHz) and 1/f^3 corner, the feed's white part and
       1/f corner. dac_tb: a 2-unit step settles to 95 % within 20 ns and moves less than 2 % more over 200 ns.
   * - D2
     - At kp 3 the timing error at tt is 50 to 79 ps rms over four seeds and the loop gain 0.011 to 0.018; the
       flicker moves the DCO about 62 kHz rms against 44 kHz that the mean step can correct, so the loop slews.
       The tone method's bandwidth moves from 0.99 to 2.04 MHz between seeds.
     - high
     - Bandwidth from the DCO source's high-pass corner over at least four seeds; jitter as a mean over seeds
       with its spread; kp and ki chosen by a sweep once the feed is quiet.
     - The model bench's jitter and bandwidth rows over four seeds; a kp and ki sweep at every corner; a row
       for the jitter with the DCO noise 3 dB higher.
   * - D3
     - The drawn steps at kp 3 are 1.61 / 0.59 ps (up / dn) at tt against the schematic's 1.77 / 1.79 ps; a unit
       carries 0.51 fC on nodes held only by long-channel sources, while drive-line couplings inject 3.8 to
       15.7 fC. The mean step is down 38 %.
     - high
     - No switched node floats: a cascode between each source and its steering pair, always-on steering between
       vring and vdump, complementary drives, shielded drive tracks.
     - dco_step_tb on the extracted core at every corner after the bias has settled: the mean step at the
       default kp within 25 % of its design value; prop_mismatch at kp 0 and the default.
   * - D4
     - The DCO moves 800 to 891 MHz at fixed codes from -40 to 105 C (about 150 units of a 128-unit span).
     - high
     - bias_gen's temperature coefficient is to be chosen against the ring's so that the DCO drifts at most 3
       band steps at every process corner and supply (not built yet).
     - A drift row in CI and `make drift` at N = 8 and 16, both ramp directions.
   * - D5
     - The model's dt_p comes from pulses at 12 and 23 ns while the drawn sink mirror settles for about 100 ns,
       and kp 0 to 2 and 4 to 6 are a line through kp 3 and 7. The settling run starts 0.35 and 0.49 MHz off at
       tt and ff and runs a fixed 2.8 us at ki 1.
     - high
     - dt_p after the bias has settled, at every kp; the settling run starts within 0.1 unit of the fitted lock
       point, runs the acquisition gears and tracking, and stops on a settling criterion.
     - lock_hold and lock_hold_typical at every corner; model_match at every corner.
   * - D6
     - At tt with fixed codes the DCO moves 20.7 MHz (2.6 %) per 100 mV of vdd, nearly all of it through the
       feed's currents.
     - medium
     - A supply sensitivity budget of at most 1 % per 100 mV at fixed codes, and an acquisition gear that the
       logic re-enters while the decisions run one way (not built yet).
     - A sensitivity row at every corner; the model through a 5 % supply ramp over 10 us at N = 8 and 16.
   * - D7
     - The cocotb cold start around the model, rerun with twenty other seeds, took 25.9 and 27.2 us in two of
       twenty at N = 8 at tt, and at ff six of twenty did not lock within 40 us.
     - high
     - Every model figure over at least four seeds, its row taking the worst.
     - cold_lock, relock and jitter over the seeds, with the spread printed.
   * - E1
     - A filter slow enough for the feed's noise (tau 0.84 us) is still 140 mV short at the first count of the
       band search, so bit 5 is kept wrongly.
     - high
     - Every DAC filter is bypassed from en until the search has ended, by the logic's cal output.
     - cocotb checks of cal; a start-up bench from en printing each DAC's current error at the six decision
       times.
   * - E2
     - A bang-bang loop needs E / dt_p cycles to pull in a phase error E: 10 ns at 4 ps is 2500 cycles.
     - medium
     - The divider restarts on a reference edge and a boost pulls in one ck period within about 100 cycles
       (built for the cold start and the relock; the phase sweep is not built yet).
     - Cold start over 16 start phases and relock over 16 return phases, N = 8 and 16, every corner.
   * - E3
     - Calibrated at -40 C just below the next band, then 48 units of drift of the same sign: 69 units against
       a 64-unit half-span.
     - high
     - The integral unit is a twelfth of a band step.
     - dac_tb's band step over unit at every corner and at -40 C with the slow corner's process and supply; the
       R7 model run from both temperature ends.
   * - E4
     - A kp set for a loop gain of 0.2 at the noisiest corner gives 0.54 and about 6.6 MHz at ff -40 C with the
       step 25 % high and the DCO noise 1.5 dB lower.
     - medium
     - The budget bounds the gain and the bandwidth at the quietest corner with the step high, and the jitter at
       the noisiest with the step low.
     - Rows for the jitter with the DCO noise 3 dB higher and the bandwidth with it 5 dB lower; a sweep of the
       step +-25 % and the DCO noise +-5 dB in the design notes.
   * - E5
     - The plan's text reset the codes on en falling while the gate was open.
     - low
     - The plan follows the landed logic, which holds the codes until gate_on falls.
     - logic_tb's disable_with_gate_open.
   * - E6
     - One unit of start-word error moves the phase 15 ps a cycle against a step of at most 4 ps, so the
       ten-cycle transistor run needs its word within about 0.26 unit.
     - medium
     - The run takes its word from two probes of its own deck before it starts, with no code step during the
       run.
     - The transistor run prints its start-word error and its up and down counts.
