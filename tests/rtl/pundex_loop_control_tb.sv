`timescale 1ps/1ps
module pundex_loop_control_tb;

  logic       clk_div = 1'b0;
  logic       rst_n = 1'b0;
  logic       gate_rst_n = 1'b0;
  logic       loop_run = 1'b0;
  logic       dec = 1'b0;
  logic [2:0] kp_track = 3'd3;
  logic [2:0] ki_track = 3'd2;
  logic [4:0] ratio = 5'd8;
  logic       auto_gate = 1'b1;
  logic       lor = 1'b0;
  logic       lock = 1'b0;
  logic       freeze;
  logic       preset_load;
  logic [2:0] ki;
  logic [1:0] fine;
  logic [6:0] boost;
  logic [2:0] kp;
  logic       lock_enable;
  logic       gate_open;
  logic       slewing;

  `include "pundex_check.svh"

  // the slew gear on (pundex_logic leaves it off by default)
  pundex_loop_control #(.SlewKi(3)) dut (.*);

  always #10000 clk_div = ~clk_div;

  // a loop in lock: the decision flips every few cycles; one_way holds it at one_way_dec
  int cycle = 0;
  bit one_way = 1'b0;
  bit one_way_dec = 1'b1;
  bit lean = 1'b0;         // three ups in four
  always @(negedge clk_div) begin
    cycle++;
    dec = one_way ? one_way_dec : lean ? (cycle % 4) != 0 : (cycle / 3) % 2;
  end

  // wait for acquisition to start and then end, at most a count of cycles
  task automatic until_tracking(input int limit, output bit done);
    bit started;
    started = dut.acquiring;
    done = 1'b0;
    repeat (limit) begin
      @(posedge clk_div);
      #1;
      if (dut.acquiring) started = 1'b1;
      else if (started) begin
        done = 1'b1;
        break;
      end
    end
  endtask

  // settings pass two flops
  task automatic settle();
    repeat (3) @(posedge clk_div);
    #1;
  endtask

  // {expected fine, ki register, ratio}: tracking ki is the register's, over 2**fine
  logic [9:0] ratio_case [11] = '{
    {2'd2, 3'd2, 5'd8}, {2'd1, 3'd2, 5'd12}, {2'd1, 3'd2, 5'd13}, {2'd0, 3'd2, 5'd16},
    {2'd2, 3'd1, 5'd9}, {2'd2, 3'd0, 5'd8}, {2'd0, 3'd0, 5'd16}, {2'd1, 3'd7, 5'd10},
    {2'd0, 3'd3, 5'd15}, {2'd1, 3'd3, 5'd14}, {2'd1, 3'd3, 5'd11}
  };

  bit done;
  bit held;
  int boosted;

  // a lock detector: lock two 64-cycle windows after lock_enable, cleared with it
  int enabled_cycles = 0;
  bit lock_held_low = 1'b0;
  always @(posedge clk_div) begin
    enabled_cycles = lock_enable ? enabled_cycles + 1 : 0;
    lock <= !lock_held_low && enabled_cycles >= 128;
  end

  // the pull-in's boost is 24 integral units, the gears' boost starts at one
  // band step, 12 units; a cold acquisition's integral takes whole steps while
  // boosted and tracking's scaling once the boost is zero, and kp stays at the
  // acquisition step
  int max_boost = 0;
  int pull_boost = 0;
  int fine_boosted = 0;
  int fine_unboosted = 0;
  int unboosted = 0;
  int kp_acquiring = 0;
  always @(posedge clk_div) if (dut.acquiring && !dut.relocking) begin
    if (dut.pulling && int'(boost) > pull_boost) pull_boost = int'(boost);
    if (!dut.pulling && int'(boost) > max_boost) max_boost = int'(boost);
  end
  always @(posedge clk_div) if (dut.acquiring && !dut.relocking) begin
    if (boost != 0 && fine != 2'd0) fine_boosted++;
    if (boost == 0) unboosted++;
    if (boost == 0 && fine == 2'd2) fine_unboosted++;
    if (dut.gear != 3'd0 && kp != 3'd7) kp_acquiring++;
  end
  realtime lock_rose = 0.0;
  always @(posedge lock) lock_rose = $realtime;
  // from the start to the first lock kp is 0 or the acquisition step, never the register's
  int kp_before_lock = 0;
  always @(posedge clk_div) if (lock_rose == 0.0 && kp != 3'd0 && kp != 3'd7) kp_before_lock++;

  initial begin
    #30000 rst_n = 1'b1;
    gate_rst_n = 1'b1;
    repeat (2) @(negedge clk_div);
    loop_run = 1'b1;
    until_tracking(1000, done);
    check(done, "cold start: acquisition ends");
    check(pull_boost == 24, $sformatf("cold start: pull-in boost %0d units, not 24", pull_boost));
    check(max_boost == 12, $sformatf("cold start: the gears' boost from %0d units, not 12", max_boost));
    check(fine_boosted == 0, "cold start: whole integral steps while boosted");
    check(unboosted > 100 && fine_unboosted == unboosted,
          $sformatf("cold start: N = 8's quarter steps once the boost is zero (%0d of %0d cycles)",
                    fine_unboosted, unboosted));
    check(kp_acquiring == 0 && kp_before_lock == 0, "cold start: kp 7 from the start until lock");
    check(lock_rose > 0.0 && $realtime - lock_rose < 3 * 20000, "cold start: acquisition ends at lock");
    settle();

    // tracking: the register's ki, halved from N = 14 down and quartered at 9 and 8
    foreach (ratio_case[k]) begin
      ratio = ratio_case[k][4:0];
      ki_track = ratio_case[k][7:5];
      settle();
      check(ki == ki_track && fine == ratio_case[k][9:8],
            $sformatf("N %0d ki %0d: tracking ki %0d fine %0d", ratio, ki_track, ki, fine));
      check(!freeze && boost == 0 && kp == kp_track, "tracking: integral runs, no boost, kp from the register");
    end

    // slew gear: 24 decisions one way enter it at N = 16 (ki + 3, kp 7, the ratio's scaling at
    // most a halving) with the acquisition and lock_enable left alone; a run of 20 does not, two
    // runs of 16 with one decision between them do (each decision against a run takes two back);
    // it stays while each 64-cycle window's up count lies beyond 4 of 32, and leaves at the end of
    // a window within it
    ratio = 5'd16;
    ki_track = 3'd0;
    settle();
    check(!slewing && ki == 3'd0, "slew: no gear while the decisions flip");
    begin
      int entered;
      bit calm;
      bit geared;
      int back;
      int stayed;
      // a run of 20 down decisions, then flipping again: no gear. The run starts after three
      // flipping ups and the flipping goes on with at most one down, wherever the acquisition
      // before has left the pattern
      do @(posedge clk_div); while ((cycle + 1) % 6 != 0);
      one_way = 1'b1;
      one_way_dec = 1'b0;
      repeat (20) @(negedge clk_div);
      one_way = 1'b0;
      repeat (30) @(posedge clk_div);
      #1;
      check(!slewing, "slew: a run of 20 at N = 16 does not enter the gear");
      entered = 0;
      calm = 1'b1;
      geared = 1'b1;
      one_way = 1'b1;
      one_way_dec = 1'b0;
      for (int c = 1; c <= 150; c++) begin
        @(posedge clk_div);
        #1;
        if (slewing && entered == 0) entered = c;
        if (entered != 0 && c > entered + 1) geared &= slewing && ki == 3'd3 && fine == 2'd0 && kp == 3'd7;
        calm &= !dut.acquiring && lock_enable && !freeze && boost == 0;
      end
      // 24 one-way decisions, up to three of them from the flipping before, and the synchroniser's two
      check(entered >= 21 && entered <= 28,
            $sformatf("slew: the gear after %0d one-way decisions at N = 16, not 21 to 28", entered));
      check(geared, "slew: ki 3 over the register's 0, whole steps at N = 16, kp 7 while in the gear");
      check(calm, "slew: lock_enable, the integral and the acquisition untouched");
      ki_track = 3'd5;
      settle();
      check(ki == 3'd7, $sformatf("slew: ki %0d saturates at 7 from the register's 5", ki));
      ki_track = 3'd0;
      ratio = 5'd8;
      settle();
      check(slewing && ki == 3'd3 && fine == 2'd1, $sformatf("slew: N = 8 halves the gear's ki (fine %0d)", fine));
      // three ups in four (48 of 64, 16 beyond half) hold it; flipping every third cycle (32 +- 1) ends it
      // at the end of a window
      one_way = 1'b0;
      lean = 1'b1;
      stayed = 1;
      for (int c = 1; c <= 200; c++) begin
        @(posedge clk_div);
        #1;
        stayed &= slewing;
      end
      check(stayed, "slew: a window 16 beyond half keeps the gear");
      lean = 1'b0;
      back = 0;
      for (int c = 1; c <= 600; c++) begin
        @(posedge clk_div);
        #1;
        if (!slewing) begin
          back = c;
          break;
        end
      end
      check(back >= 2 && back <= 130,
            $sformatf("slew: the gear left %0d cycles after the decisions began to flip, not within two windows", back));
      @(posedge clk_div);
      #1;
      check(ki == 3'd0 && fine == 2'd2 && kp == kp_track && lock_enable && !dut.acquiring,
            "slew: tracking's ki, fine and kp after the gear");
      // at N = 8 a run of 16 enters it, one of 12 does not
      one_way = 1'b1;
      one_way_dec = 1'b1;
      repeat (12) @(negedge clk_div);
      one_way = 1'b0;
      repeat (30) @(posedge clk_div);
      #1;
      check(!slewing, "slew: a run of 12 at N = 8 does not enter the gear");
      entered = 0;
      one_way = 1'b1;
      for (int c = 1; c <= 40; c++) begin
        @(posedge clk_div);
        #1;
        if (slewing && entered == 0) entered = c;
      end
      check(entered >= 13 && entered <= 20,
            $sformatf("slew: the gear after %0d one-way decisions at N = 8, not 13 to 20", entered));
      one_way = 1'b0;
      repeat (300) @(posedge clk_div);
      #1;
      check(!slewing, "slew: the gear leaves once the decisions flip again");
      // N = 16: 16 down, one up, 16 down
      ratio = 5'd16;
      settle();
      // the bench drives dec on falling edges, so the pattern is set between them
      @(posedge clk_div);
      one_way = 1'b1;
      one_way_dec = 1'b0;
      repeat (16) @(posedge clk_div);
      one_way_dec = 1'b1;
      @(posedge clk_div);
      one_way_dec = 1'b0;
      repeat (16) @(posedge clk_div);
      one_way = 1'b0;
      repeat (3) @(posedge clk_div);
      #1;
      check(slewing, "slew: a run broken by one decision still enters the gear");
      repeat (300) @(posedge clk_div);
      #1;
      check(!slewing, "slew: and leaves once the decisions flip again");
      ratio = 5'd16;
      settle();
      // the same on up decisions, and lor ends the gear at once
      one_way = 1'b1;
      one_way_dec = 1'b1;
      repeat (30) @(posedge clk_div);
      #1;
      check(slewing, "slew: up decisions enter the gear too");
      one_way = 1'b0;
      @(negedge clk_div) lor = 1'b1;
      settle();
      check(!slewing && kp == 3'd0, "slew: lor clears the gear");
      @(negedge clk_div) lor = 1'b0;
      until_tracking(1000, done);
      check(done, "slew: the relock after lor ends");

      // armed: after a relock the gear waits for lock, and once locked it may enter after lock falls
      lock_held_low = 1'b1;
      @(negedge clk_div) lor = 1'b1;
      settle();
      @(negedge clk_div) lor = 1'b0;
      until_tracking(1000, done);
      one_way = 1'b1;
      one_way_dec = 1'b0;
      repeat (60) @(posedge clk_div);
      #1;
      check(done && !slewing, "slew: no gear before lock after a relock");
      one_way = 1'b0;
      lock_held_low = 1'b0;
      repeat (140) @(posedge clk_div);
      #1;
      check(lock, "slew: lock after the relock");
      lock_held_low = 1'b1;
      one_way = 1'b1;
      repeat (30) @(posedge clk_div);
      #1;
      check(!lock && slewing, "slew: the gear enters after lock has fallen, once locked");
      one_way = 1'b0;
      lock_held_low = 1'b0;
    end

    // lor freezes the integral and zeroes kp
    ratio = 5'd8;
    ki_track = 3'd2;
    settle();
    @(negedge clk_div) lor = 1'b1;
    settle();
    check(freeze && kp == 3'd0 && boost == 0, "lor: integral frozen, kp 0, no boost");

    // relock: the integral holds while the boost runs, and tracks from the last gear
    @(negedge clk_div) lor = 1'b0;
    repeat (4) @(posedge clk_div);
    #1;
    check(dut.acquiring && dut.relocking, "relock: acquisition restarts as a relock");
    held = 1'b1;
    boosted = 0;
    repeat (600) begin
      @(posedge clk_div);
      #1;
      if (!dut.acquiring || dut.gear == 3'd5) break;
      held &= freeze;
      boosted += boost != 0;
    end
    check(held, "relock: the integral holds through the boosted gears");
    check(boosted > 0, "relock: the boost runs");
    check(dut.acquiring && dut.gear == 3'd5, "relock: the last gear is reached");
    check(!freeze && boost == 0 && ki == 3'd2 && fine == 2'd2 && lock_enable,
          "relock's last gear: integral tracks at the quartered ki");
    until_tracking(200, done);
    @(posedge clk_div) #1;
    check(done && kp == kp_track, "relock: tracking kp after the tail");

    // pull-in: a cold start whose decisions run one way holds the integral and the first gear's
    // timer, with the pull-in's boost of 24 on, until the decision flips (or 255 cycles pass);
    // the first gear then boosts 12
    for (int capped = 0; capped < 2; capped++) begin
      int held_cycles;
      bit pull_ok;
      int released;
      @(negedge clk_div) loop_run = 1'b0;
      one_way = 1'b1;
      one_way_dec = 1'b0;
      repeat (6) @(posedge clk_div);
      // the held decision from before the start differs from the first new one: no flip
      @(negedge clk_div) loop_run = 1'b1;
      repeat (3) @(posedge clk_div);
      one_way_dec = 1'b1;
      repeat (3) @(posedge clk_div);
      #1;
      check(dut.acquiring && !dut.relocking, "pull-in: a cold acquisition");
      pull_ok = 1'b1;
      held_cycles = capped ? 240 : 100;
      repeat (held_cycles) begin
        @(posedge clk_div);
        #1;
        pull_ok &= freeze && dut.gear == 3'd0 && boost == 7'd24 && kp == 3'd7;
      end
      check(pull_ok, $sformatf("pull-in: integral held, first gear, boost 24 for %0d one-way cycles", held_cycles));
      if (!capped) one_way = 1'b0;
      released = 0;
      for (int c = 1; c <= 40; c++) begin
        @(posedge clk_div);
        #1;
        if (!freeze) begin
          released = c;
          break;
        end
      end
      check(released > 0 && dut.gear == 3'd0 && boost == 7'd12,
            $sformatf("pull-in: the integral released %0s, boost 12", capped ? "after 255 cycles" : "at the first flip"));
      repeat (50) @(posedge clk_div);
      #1;
      check(dut.gear == 3'd1, $sformatf("pull-in: gear %0d 36 cycles after the release, not 1", dut.gear));
      one_way = 1'b0;
    end

    // gear lengths of a cold acquisition: 36 cycles each, but the last boosted gear (boost 1)
    // runs 96 and then ends 4 cycles after the decision next flips, 128 at most
    for (int stuck = 0; stuck < 2; stuck++) begin
      int length [2:4];
      int at;
      bit boost_ok;
      if (stuck) begin
        @(negedge clk_div) loop_run = 1'b0;
        repeat (6) @(posedge clk_div);
        @(negedge clk_div) loop_run = 1'b1;
      end
      at = 0;
      while (dut.gear != 3'd2 && at < 400) begin
        @(posedge clk_div);
        #1;
        at++;
      end
      boost_ok = 1'b1;
      for (int g = 2; g <= 4; g++) begin
        length[g] = 0;
        if (g == 3) one_way = stuck;
        if (g == 4) one_way = 1'b0;
        while (dut.gear == 3'(g) && length[g] < 300) begin
          boost_ok &= boost == (g == 2 ? 7'd3 : g == 3 ? 7'd1 : 7'd0);
          @(posedge clk_div);
          #1;
          length[g]++;
        end
      end
      // the decision flips every third cycle: the flip comes 1 to 3 cycles after the 96th
      check(at < 400 && length[2] == 36 && length[4] == 36
            && (stuck ? length[3] == 128 : length[3] >= 100 && length[3] <= 103),
            $sformatf("gears 2, 3 and 4 ran %0d, %0d and %0d cycles, not 36, %0s and 36", length[2], length[3],
                      length[4], stuck ? "128 (no flip)" : "100 to 103"));
      check(boost_ok, "boost 3, 1 and 0 in gears 2, 3 and 4");
    end

    $display("%0d passed, %0d failed", passed, failed);
    if (failed) $fatal(1);
    $finish;
  end

endmodule
