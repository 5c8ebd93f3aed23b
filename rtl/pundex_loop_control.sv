module pundex_loop_control #(
  parameter int AcquireKp = 7,     // the largest step, 2.4 ps mean on the drawn core
  parameter int AcquireKi = 6,     // 1/4 unit a cycle, one less each gear
  // integral units added by the decision, halving each gear: 12 units, one band
  // step, hold the search's worst residual (about 0.85 of a band step, 10 units)
  // once the phase is in
  parameter int AcquireBoost = 12,
  // the pull-in's boost, with the integral held until the decision first flips:
  // the phase comes in at the boost less the residual (at 12, a residual of
  // 8.5 units takes 2.7 us to pull in fb 7.4 ns early at ss, N = 16); at 24 it
  // comes in at 14 units' rate or more at every residual the search leaves
  parameter int PullBoost = 24,
  parameter int Gears = 5,
  // the timed gears keep their 240 cycles: four of 36 and the last boosted
  // gear's 96
  parameter int GearCycles = 36,
  // the last boosted gear (boost 1, ki 3: the integral's time constant 32
  // cycles) runs three time constants, so the boost's share of the frequency
  // is in the integral when the boost ends: one unit moves fb 45 to 68 ps a
  // reference cycle at N = 8 (15 to 27 at N = 16), against kp 7's 3.8 ps
  parameter int LastBoostCycles = 96,
  // it then ends this many cycles after the decision next flips, the loop's
  // delay, when the boost's limit cycle brings fb back through the reference
  // edge; 128 cycles at most
  parameter int BoostEndCycles = 4,
  parameter int RelockGearCycles = 96,
  parameter int RelockFlips = 2,
  parameter int RelockTailCycles = 32,
  // a cold acquisition's first gear holds the integral and its timer until the
  // decision first flips, at most this many cycles
  parameter int PullCycles = 255,
  // Slew gear (supply steps): SlewRun decisions one way enter it (SlewRunLow at
  // N = 8 and 9), each decision the other way taking SlewBack of them back; it
  // leaves at the end of a window of SlewWindow cycles whose up count lies
  // within SlewBalance of half; in it ki is the register's plus SlewKi, at most
  // halved by the ratio, and kp the acquisition's; SlewKi 0 turns the gear off
  parameter int SlewRun = 24,
  parameter int SlewRunLow = 16,
  parameter int SlewBack = 2,
  parameter int SlewKi = 0,
  parameter int SlewWindow = 64,
  parameter int SlewBalance = 4
) (
  input  logic       clk_div,
  input  logic       rst_n,
  input  logic       gate_rst_n,
  input  logic       loop_run,
  input  logic       dec,
  input  logic [2:0] kp_track,
  input  logic [2:0] ki_track,
  input  logic [4:0] ratio,
  input  logic       auto_gate,
  input  logic       lor,
  input  logic       lock,
  output logic       freeze,
  output logic       preset_load,
  output logic [2:0] ki,
  output logic [1:0] fine,
  output logic [6:0] boost,
  output logic [2:0] kp,
  output logic       lock_enable,
  output logic       gate_open,
  output logic       slewing
);

  logic       running;
  logic       running_last;
  logic       lor_last;
  logic [2:0] kp_setting;
  logic [2:0] ki_setting;
  logic [4:0] ratio_setting;
  logic [1:0] fine_tracking;
  logic       gate_auto;

  pundex_sync run_sync (.clk(clk_div), .rst_n, .d(loop_run), .q(running));

  pundex_sync #(.Width(12)) setting_sync (
    .clk(clk_div), .rst_n,
    .d({kp_track, ki_track, ratio, auto_gate}),
    .q({kp_setting, ki_setting, ratio_setting, gate_auto})
  );

  // Tracking is stable while kp's phase step outruns the phase ramp that ki
  // builds over the loop's four to five cycles of delay. One integral LSB
  // moves fb by Kdco / f of a reference period: against N = 16, 1.1 to 1.2
  // times as much at N = 15, 1.2 to 2.0 times from N = 14 to 10, and 2.1 to
  // 2.9 times at N = 9 and 8 (the corners' parameter sets). The register's ki,
  // set for 800 MHz, is halved from N = 14 down and quartered at N = 9 and 8,
  // so the ramp stays within 0.5 to 1.2 times 800 MHz's at every ratio. With
  // only a halving from N = 12 down, N = 8 kept a limit cycle of about 350 ps
  // on the drawn core's 1.1 ps step at kp 3.
  assign fine_tracking = ratio_setting >= 5'd15 ? 2'd0
                       : ratio_setting >= 5'd10 ? 2'd1 : 2'd2;

  always_ff @(posedge clk_div or negedge rst_n)
    if (!rst_n) begin
      running_last <= 1'b0;
      lor_last     <= 1'b0;
    end else begin
      running_last <= running;
      lor_last     <= lor;
    end

  // Acquisition shifts down in gears, boost halving and ki falling by one, so
  // the integral's time constant stays near boost / ki (48 cycles) while the
  // boost's limit cycle, its phase step times the loop's four-cycle delay,
  // halves. Once the boost is zero the integral takes tracking's ratio scaling
  // too, and the last gear keeps kp's acquisition step until lock: a slewing
  // phase loses about two kp steps of frequency error a swing, so the larger
  // step brings the loop to rest sooner. After lor the integral is already
  // right, so it holds through the boosted gears and then tracks: the detector
  // may pair each fb with the next reference edge, and the tens of one-sided
  // decisions that pull in up to a whole period would otherwise leave it
  // several ps a cycle off. A relock gear ends as soon as the decision has
  // flipped a few times. Lock is judged from the last gear on, where the boost
  // is zero and only kp is larger.
  logic       starting;
  logic       acquiring;
  logic       relocking;
  logic       settled;
  logic [2:0] gear;
  logic [6:0] timer;
  logic       gear_done;
  logic       up;
  logic       up_last;
  logic [1:0] flips;
  logic       pulled;
  logic [7:0] pull_timer;
  logic       pulling;

  pundex_sync decision_sync (.clk(clk_div), .rst_n, .d(dec), .q(up));

  // the loop starts, or the reference has returned: acquisition from this cycle
  assign starting = !running_last || (lor_last && !lor);

  // Pull-in. fb may start anywhere in the reference period (the divider's
  // restart leaves a few ck periods; a late restart or a slow corner more): at
  // ss, N = 16, fb half a period late, the first gear's integral (ki 6) wound up
  // some 10 units while the boost pulled the phase in, and the weaker gears
  // after it swung +-7 ns for tens of us. Until the decision first flips the
  // boost alone pulls the phase in, with the integral held at the search's
  // value, whose residual (at most about 10 units) is well under PullBoost.
  assign pulling = acquiring && !relocking && gear == 3'd0 && !pulled;

  // The boost's end. With boost 1 the decisions drive a limit cycle of the
  // boost's frequency step times the loop's delay: at N = 8, +-200 to 300 ps
  // of phase with the integral still off by a fifth of a unit (make phases at
  // ff, fb 10 / 16 late), so a gear that ended on its timer left fb anywhere
  // in that swing, off frequency by some 14 ps a cycle, and kp 7 (3.8 ps) and
  // the quartered ki took up to 160 one-way cycles and an overshoot to bring
  // it back, holding lock off for several windows. The last boosted gear runs
  // three of its integral's time constants, and then ends a loop delay after
  // the decision flips, where the swing crosses the reference edge.
  logic       last_boost;
  logic       boost_flip;
  logic [2:0] since_flip;

  assign last_boost = boost != 7'd0 && (7'(AcquireBoost) >> (gear + 3'd1)) == 7'd0;

  assign gear_done = relocking ? timer == 7'(RelockGearCycles - 1) || flips == 2'(RelockFlips)
                   : last_boost ? (boost_flip && since_flip == 3'(BoostEndCycles - 1)) || timer == 7'd127
                   : timer == 7'(GearCycles - 1);

  always_ff @(posedge clk_div or negedge rst_n)
    if (!rst_n) begin
      acquiring <= 1'b0;
      relocking <= 1'b0;
      settled   <= 1'b0;
      gear      <= 3'd0;
      timer     <= 7'd0;
      flips     <= 2'd0;
      up_last   <= 1'b0;
      pulled    <= 1'b0;
      pull_timer <= 8'd0;
      boost_flip <= 1'b0;
      since_flip <= 3'd0;
    end else if (!running) begin
      acquiring <= 1'b0;
      relocking <= 1'b0;
      settled   <= 1'b0;
      gear      <= 3'd0;
      timer     <= 7'd0;
      flips     <= 2'd0;
      up_last   <= up;
      pulled    <= 1'b0;
      pull_timer <= 8'd0;
      boost_flip <= 1'b0;
      since_flip <= 3'd0;
    end else if (starting) begin
      acquiring <= 1'b1;
      relocking <= settled;
      gear      <= 3'd0;
      timer     <= 7'd0;
      flips     <= 2'd0;
      up_last   <= up;
      pulled    <= 1'b0;
      pull_timer <= 8'd0;
      boost_flip <= 1'b0;
      since_flip <= 3'd0;
    end else if (lor) begin
      gear  <= 3'd0;
      timer <= 7'd0;
      flips <= 2'd0;
      boost_flip <= 1'b0;
      since_flip <= 3'd0;
    end else if (pulling) begin
      up_last    <= up;
      pull_timer <= pull_timer + 8'd1;
      // the first decisions reach up through the detector and the synchroniser
      // about three cycles after the start, so a change before then is stale
      if ((up != up_last && pull_timer >= 8'd4) || pull_timer == 8'(PullCycles - 1)) pulled <= 1'b1;
    end else if (acquiring) begin
      timer   <= timer + 7'd1;
      up_last <= up;
      if (up != up_last && flips != 2'(RelockFlips)) flips <= flips + 2'd1;
      // the last boosted gear's end: the first flip once its timed cycles have run
      if (boost_flip)
        since_flip <= since_flip + 3'd1;
      else if (!relocking && last_boost && timer >= 7'(LastBoostCycles - 1) && up != up_last)
        boost_flip <= 1'b1;
      if (gear != 3'(Gears)) begin
        if (gear_done) begin
          gear  <= gear + 3'd1;
          timer <= 7'd0;
          flips <= 2'd0;
          boost_flip <= 1'b0;
          since_flip <= 3'd0;
        end
      end else if (relocking ? timer == 7'(RelockTailCycles - 1) : lock) begin
        acquiring <= 1'b0;
        settled   <= 1'b1;
      end
    end

  // Slew gear. A supply ramp moves the DCO at fixed codes faster than the
  // tracking integral slews: 5 % over 10 us at 0.56 to 0.78 % per 100 mV (the
  // corners' measured sensitivity) is 0.20 to 0.27 ps a cycle squared of phase,
  // against 0.08 for ki 0 at N = 16. While the loop cannot follow, the
  // decisions run one way; such a run enters the gear, whose integral (ki + 3,
  // 0.64 ps a cycle squared at N = 16, the ratio's scaling at most a halving)
  // outruns the ramp, and whose kp is the acquisition's, since a bang-bang loop
  // stays damped only while kp's step exceeds the integral's phase ramp over
  // the loop's four to five cycles of delay (kp 7, 3.7 ps, against 2.9 ps).
  // ki + 4 would break that bound at N = 16.
  // Entry: a count for each direction adds one for each decision its way and
  // takes two for each decision the other way, never below 0; 24 enters the
  // gear. In a quiet lock at N = 16 (kp 1, ki 0, loop gain about 0.2) runs of 8
  // come 21 to 24 times in 1000 cycles and runs of 24 0.2 to 0.6 times, so a
  // shorter count would hold the gear through much of a quiet lock; a noise
  // decision inside a ramp's run costs two, not the whole run. At N = 8 and 9
  // the ratio quarters tracking's ki and the phase leaves faster, and a quiet
  // lock there holds few runs, so 16 enters it.
  // Exit: inside the gear its own limit cycle makes short runs, so it leaves on
  // balance, not on runs: at the end of each 64-cycle window from its entry, if
  // the up count lies within 4 of 32 the integral moved no more than a tracking
  // integral could (ki + 3 is 8 times ki), and tracking takes over.
  // Only a loop that has locked since its last acquisition enters it (right
  // after a relock at N = 8 the gear's larger steps held the loop off lock for
  // 40 us in the cocotb bench), and it may enter again after lock has fallen,
  // since the lock detector's balance rule can drop lock in a ramp that the
  // gear follows. The lock detector, the gate and the acquisition are left
  // alone.
  logic       tracking;
  logic [4:0] run_end;
  logic [4:0] ups_run;
  logic [4:0] downs_run;
  logic [4:0] ups_run_next;
  logic [4:0] downs_run_next;
  logic [5:0] held;
  logic [6:0] ups;
  logic [6:0] ups_total;
  logic [6:0] distance;
  logic       window_end;
  logic       one_way;
  logic       leave;
  logic       slewing_next;
  logic [3:0] ki_slewed;
  logic       armed;

  assign tracking       = running && !acquiring && !lor;
  assign run_end        = fine_tracking == 2'd2 ? 5'(SlewRunLow) : 5'(SlewRun);
  // each count saturates at its end, where it waits for the gear to be armed
  assign ups_run_next   = up ? (ups_run == run_end ? run_end : ups_run + 5'd1)
                             : (ups_run > 5'(SlewBack) ? ups_run - 5'(SlewBack) : 5'd0);
  assign downs_run_next = !up ? (downs_run == run_end ? run_end : downs_run + 5'd1)
                              : (downs_run > 5'(SlewBack) ? downs_run - 5'(SlewBack) : 5'd0);
  assign one_way        = SlewKi != 0 && armed && !slewing
                          && (ups_run_next == run_end || downs_run_next == run_end);
  assign ups_total      = ups + 7'(up);
  assign distance       = ups_total >= 7'(SlewWindow / 2) ? ups_total - 7'(SlewWindow / 2)
                                                          : 7'(SlewWindow / 2) - ups_total;
  assign window_end     = slewing && held == 6'(SlewWindow - 1);
  assign leave          = window_end && distance <= 7'(SlewBalance);
  assign slewing_next   = (slewing || one_way) && !leave;

  always_ff @(posedge clk_div or negedge rst_n)
    if (!rst_n) begin
      ups_run   <= 5'd0;
      downs_run <= 5'd0;
      held      <= 6'd0;
      ups       <= 7'd0;
      slewing   <= 1'b0;
      armed     <= 1'b0;
    end else if (!tracking) begin
      ups_run   <= 5'd0;
      downs_run <= 5'd0;
      held      <= 6'd0;
      ups       <= 7'd0;
      slewing   <= 1'b0;
      armed     <= 1'b0;
    end else begin
      if (lock) armed <= 1'b1;
      ups_run   <= slewing_next ? 5'd0 : ups_run_next;
      downs_run <= slewing_next ? 5'd0 : downs_run_next;
      slewing   <= slewing_next;
      // up decisions over each window from the gear's entry
      held <= !slewing || window_end ? 6'd0 : held + 6'd1;
      ups  <= !slewing || window_end ? 7'd0 : ups_total;
    end

  assign ki_slewed = {1'b0, ki_setting} + 4'(SlewKi);

  // integral from mid-code when the loop starts; lor, en and the relock's boost freeze it
  assign preset_load = running && !running_last;
  assign freeze      = !running || lor || pulling || (acquiring && relocking && gear != 3'(Gears));
  assign ki          = !acquiring ? (!slewing ? ki_setting : ki_slewed[3] ? 3'd7 : ki_slewed[2:0])
                     : relocking ? ki_setting
                     : AcquireKi > gear ? 3'(AcquireKi) - gear : 3'd0;
  assign fine        = slewing && fine_tracking == 2'd2 ? 2'd1
                     : (!acquiring || relocking || boost == 7'd0) ? fine_tracking : 2'd0;
  assign boost       = !acquiring || lor ? 7'd0 : pulling ? 7'(PullBoost) : 7'(AcquireBoost) >> gear;
  assign lock_enable = running && (!acquiring || gear == 3'(Gears)) && !lor;

  // kp holds once the loop stops, so the codes stay put while the gate closes
  always_ff @(posedge clk_div or negedge rst_n)
    if (!rst_n)        kp <= 3'd0;
    else if (lor)      kp <= 3'd0;
    else if (running)  kp <= acquiring || starting || slewing ? 3'(AcquireKp) : kp_setting;

  // lock opens the gate; only en closes it
  always_ff @(posedge clk_div or negedge gate_rst_n)
    if (!gate_rst_n)              gate_open <= 1'b0;
    else if (lock && gate_auto)   gate_open <= 1'b1;

endmodule
