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
