`timescale 1ps/1ps
module pundex_band_tb;

  logic       reference = 1'b0;
  logic       rst_n = 1'b0;
  logic       search = 1'b0;
  logic       load = 1'b0;
  logic [5:0] load_band = 6'd0;
  logic [4:0] target_n = 5'd16;
  logic [9:0] cnt = 10'd0;
  logic [5:0] band;
  logic       win;
  logic       force_low;
  logic       force_high;
  logic       done;
  logic       fail;

  `include "pundex_check.svh"

  pundex_band dut (.*);

  always #10000 reference = ~reference;

  // DCO: a line in band and units, a unit a twelfth of a band step; the integral
  // sits at mid-code unless forced
  real base_mhz;
  real band_mhz;
  real unit_mhz;
  int  seed = 5;

  function automatic real frequency_mhz();
    int units;
    units = force_low ? 0 : force_high ? 128 : 64;
    return base_mhz + band_mhz * band + unit_mhz * units;
  endfunction

  // the divider's counter: counts ck_sd = fdco/4 while win is high, from a random
  // phase, garbage while it counts, settled 15 ns after win falls
  realtime opened;
  int windows;
  int window_cycles;
  int window_errors;
  always @(posedge win) begin
    opened = $realtime;
    windows++;
    cnt = 10'($random(seed));
  end
  always @(negedge win) begin
    real count;
    window_cycles = int'(($realtime - opened) / 20000.0);
    count = ($realtime - opened) * 1.0e-6 * frequency_mhz() / 4.0 + ({$random(seed)} % 1000) / 1000.0;
    cnt = 10'($random(seed));
    cnt <= #15000 10'(int'($floor(count)));
    if (window_cycles != 64 && rst_n) window_errors++;
  end

  task automatic run_search(output bit passed_search, output bit failed_search, output int ref_cycles);
    @(negedge reference);
    search = 1'b1;
    windows = 0;
    ref_cycles = 0;
    passed_search = 1'b0;
    failed_search = 1'b0;
    while (!done && !fail && ref_cycles < 1000) begin
      @(posedge reference);
      #1 ref_cycles++;
    end
    passed_search = done;
    failed_search = fail;
    @(negedge reference);
    search = 1'b0;
    @(negedge reference);
  endtask

  // the true count of a band at mid-code over a 64-cycle window: fdco / 4 over 1.28 us
  function automatic real count_at(input int b);
    return 0.32 * (base_mhz + band_mhz * b + unit_mhz * 64);
  endfunction

  // the band whose mid-code frequency is nearest the target
  function automatic int ideal(input int n);
    real best;
    int b;
    best = 1.0e9;
    ideal = 0;
    for (b = 0; b < 64; b++)
      if ($abs(base_mhz + band_mhz * b + unit_mhz * 64 - 50.0 * n) < best) begin
        best = $abs(base_mhz + band_mhz * b + unit_mhz * 64 - 50.0 * n);
        ideal = b;
      end
  endfunction

  task automatic searches(input real base, input real step, input real unit, input string corner);
    bit ok;
    bit bad;
    int cycles;
    base_mhz = base;
    band_mhz = step;
    unit_mhz = unit;
    for (int n = 8; n <= 16; n++) begin
      target_n = 5'(n);
      run_search(ok, bad, cycles);
      check(ok && !bad && int'(band) >= ideal(n) - 1 && int'(band) <= ideal(n) + 1,
            $sformatf("%s N %0d: band %0d, ideal %0d, done %b fail %b", corner, n, band, ideal(n), ok, bad));
      check(windows == 6 || (windows == 7 && (band == 0 || band == 63)),
            $sformatf("%s N %0d: %0d windows in %0d cycles", corner, n, windows, cycles));
      // the residual: the band kept counts less than 16 N + 2 at mid-code, the one above more than 16 N + 1
      if (band != 0 && band != 63)
        check(count_at(band) < 16 * n + 2 && count_at(band + 1) > 16 * n + 1,
              $sformatf("%s N %0d: band %0d counts %.2f, band %0d %.2f, against %0d", corner, n, band,
                        count_at(band), band + 1, count_at(band + 1), 16 * n));
    end
  endtask

  initial begin
    bit ok;
    bit bad;
    int cycles;
    #50000 rst_n = 1'b1;
    #50000;
    check(band == 6'd32 && !win && !force_low && !force_high, "reset: band 32, idle");

    // typical, slow and fast lines
    searches(290.0, 13.2, 1.1, "tt");
    searches(230.0, 11.0, 0.92, "ss");
    searches(360.0, 15.5, 1.3, "ff");
    check(window_errors == 0, $sformatf("every window 64 reference cycles (%0d not)", window_errors));

    // a search takes six steps of 78 reference cycles
    base_mhz = 290.0; band_mhz = 13.2; unit_mhz = 1.1;
    target_n = 5'd16;
    run_search(ok, bad, cycles);
    check(cycles <= 6 * 78 + 2, $sformatf("search in %0d reference cycles", cycles));

    // band 0 judged at integral 0: just reachable, then not
    base_mhz = 360.0; band_mhz = 15.5; unit_mhz = 1.3;
    target_n = 5'd8;
    run_search(ok, bad, cycles);
    check(ok && !bad && band == 6'd0 && windows == 7, $sformatf("400 MHz from band 0 at integral 0: band %0d", band));
    base_mhz = 410.0;
    run_search(ok, bad, cycles);
    check(bad && !ok, "too fast at band 0, integral 0: fail");

    // band 63 judged at integral full
    base_mhz = 20.0; band_mhz = 11.0; unit_mhz = 0.92;
    target_n = 5'd16;
    run_search(ok, bad, cycles);
    check(ok && !bad && band == 6'd63 && windows == 7, $sformatf("800 MHz from band 63 at integral full: band %0d", band));
    base_mhz = -20.0;  // band 63 at integral full: 790.8 MHz
    run_search(ok, bad, cycles);
    check(bad && !ok, "too slow at band 63, integral full: fail");
    check(!force_low && !force_high, "forcing ends with the search");

    // stopped mid-search, started again from band 32
    base_mhz = 290.0; band_mhz = 13.2; unit_mhz = 1.1;
    @(negedge reference);
    search = 1'b1;
    repeat (100) @(negedge reference);
    check(band != 6'd32 || win, "searching");
    search = 1'b0;
    @(negedge reference);
    check(!win && !done && !fail, "stop: window closed");
    search = 1'b1;
    @(negedge reference);
    check(band == 6'd32, "restart from band 32");
    search = 1'b0;

    // a load while idle sets the band
    @(negedge reference);
    load_band = 6'd17;
    load = 1'b1;
    @(negedge reference);
    load = 1'b0;
    check(band == 6'd17, "load");

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $stop(0);
    $finish(0);
  end

endmodule
