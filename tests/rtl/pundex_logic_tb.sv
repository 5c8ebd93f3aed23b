`timescale 1ps/1fs
module pundex_logic_tb;

  logic         rst_n;
  logic         en = 1'b0;
  logic         reference = 1'b0;
  logic         clk_div = 1'b0;
  logic         ck_sd = 1'b0;
  logic         dec = 1'b0;
  logic         bias_ok = 1'b0;
  logic         gate_on = 1'b0;
  logic [9:0]   cnt = 10'd0;
  logic         pclk = 1'b0;
  logic         psel = 1'b0;
  logic         penable = 1'b0;
  logic         pwrite = 1'b0;
  logic [3:0]   paddr = 4'd0;
  logic [7:0]   pwdata = 8'd0;
  logic [7:0]   prdata;
  logic [5:0]   band;
  logic [126:0] tcode;
  logic         sd;
  logic [2:0]   kp;
  logic [4:0]   ndiv;
  logic         win;
  logic         cal;
  logic         div_rst_n;
  logic         bias_en;
  logic         dco_en;
  logic         gate_en;
  logic         lock;
  logic         lor;
  logic         cal_fail;

  `include "pundex_check.svh"

  pundex_logic dut (
    .rst_n, .en, .\ref (reference), .clk_div, .ck_sd, .dec, .bias_ok, .gate_on, .cnt,
    .pclk, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata,
    .band, .tcode, .sd, .kp, .ndiv, .win, .cal, .div_rst_n, .bias_en, .dco_en, .gate_en,
    .lock, .lor, .cal_fail
  );

  always #5000 pclk = ~pclk;

  // reference: a period in ps, stopped at its current level when ref_on falls
  real ref_half = 10000.0;
  bit  ref_on = 1'b0;
  initial forever begin
    wait (ref_on);
    #(ref_half) if (ref_on) reference = ~reference;
  end

  // bias: ready 1 us after bias_en
  always @(bias_en)
    if (!bias_en) bias_ok = 1'b0;
    else fork begin #1000000 if (bias_en) bias_ok = 1'b1; end join_none

  // gate: opens and closes a few output periods after gate_en
  always @(gate_en) fork begin #5000 if (gate_on != gate_en) gate_on = gate_en; end join_none

  // DCO: a line through the typical corner's codes, mid-code 64 units, an
  // integral unit a twelfth of a band step
  real base_mhz = 290.0;
  real band_mhz = 13.2;
  real unit_mhz = 1.1;
  real pending = 0.0;      // ps the next edge comes early, from the proportional path
  logic ck = 1'b0;

  function automatic real frequency_mhz();
    return base_mhz + band_mhz * band + unit_mhz * ($countones(tcode) + sd);
  endfunction

  initial forever begin
    real half;
    if (!dco_en) begin
      ck = 1'b0;
      wait (dco_en);
    end
    half = 1.0e6 / frequency_mhz() / 2.0;
    ck = 1'b1;
    #(half);
    ck = 1'b0;
    #(half - pending);
    pending = 0.0;
  end

  // divider: released two ck edges after div_rst_n, fb at the terminal count,
  // clk_div floor(N/2) ck periods later, ck_sd = ck/4
  logic [1:0] release_flops;
  logic [4:0] phase;
  logic [1:0] quarter;
  logic       fb = 1'b0;
  always @(posedge ck or negedge div_rst_n)
    if (!div_rst_n) release_flops <= 2'b00;
    else            release_flops <= {release_flops[0], 1'b1};
  always @(posedge ck or negedge release_flops[1])
    if (!release_flops[1]) begin
      phase   <= 5'd0;
      quarter <= 2'd0;
      fb      <= 1'b0;
      clk_div <= 1'b0;
      ck_sd   <= 1'b0;
    end else begin
      phase   <= phase == ndiv - 5'd1 ? 5'd0 : phase + 5'd1;
      fb      <= phase == ndiv - 5'd1;
      if (phase == ndiv / 2 - 1)    clk_div <= 1'b1;
      if (phase == ndiv - 5'd1)     clk_div <= 1'b0;
      quarter <= quarter + 2'd1;
      ck_sd   <= quarter[1];
    end

  // window counter
  logic win_seen = 1'b0;
  always @(posedge ck_sd) begin
    win_seen <= win;
    if (win && !win_seen) cnt <= 10'd0;
    else if (win)         cnt <= cnt + 10'd1;
  end

  // bang-bang detector: the later edge decides, dec 1 when fb is late
  bit ref_first = 1'b0;
  bit fb_first = 1'b0;
  task automatic decide(input bit late);
    pending = pending + (late ? 1.0 : -1.0) * 0.5 * (kp + 1);
    dec <= #1500 late;
  endtask
  always @(posedge reference) if (div_rst_n) begin
    if (fb_first) begin fb_first = 1'b0; decide(1'b0); end
    else ref_first = 1'b1;
  end
  always @(posedge fb) if (div_rst_n) begin
    if (ref_first) begin ref_first = 1'b0; decide(1'b1); end
    else fb_first = 1'b1;
  end
  always @(negedge div_rst_n) begin
    ref_first = 1'b0;
    fb_first  = 1'b0;
  end

  // fb against the reference in lock
  realtime last_ref;
  realtime skew;
  always @(posedge reference) last_ref = $realtime;
  always @(posedge fb) skew = $realtime - last_ref;

  task automatic write(input logic [3:0] address, input logic [7:0] value);
    @(negedge pclk);
    psel = 1'b1; pwrite = 1'b1; paddr = address; pwdata = value;
    @(negedge pclk);
    penable = 1'b1;
    @(negedge pclk);
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask

  task automatic read(input logic [3:0] address, output logic [7:0] value);
    @(negedge pclk);
    psel = 1'b1; paddr = address;
    @(negedge pclk);
    penable = 1'b1;
    #1 value = prdata;
    @(negedge pclk);
    psel = 1'b0; penable = 1'b0;
  endtask

  task automatic power_up();
    en = 1'b0;
    ref_on = 1'b0;
    #20000;
    rst_n = 1'b0;
    #100000;
    rst_n = 1'b1;
    #100000;
  endtask

  // cal: when it fell, when the last window closed, when acquisition's kp came
  realtime cal_fell = 0.0;
  realtime win_fell = 0.0;
  realtime acquiring = 0.0;
  always @(negedge cal) cal_fell = $realtime;
  always @(negedge win) win_fell = $realtime;
  always @(kp) if (kp != 3'd0 && acquiring == 0.0) acquiring = $realtime;

  // wait for lock or cal_fail, up to a time in ns; returns ns from en
  task automatic start(output int lock_ns);
    realtime t0;
    ref_half = 10000.0;
    ref_on = 1'b1;
    #55000;
    check(!cal, "cal low before en");
    en = 1'b1;
    t0 = $realtime;
    cal_fell = 0.0;
    win_fell = 0.0;
    acquiring = 0.0;
    #1 check(cal, "cal rises with en");
    lock_ns = -1;
    fork
      begin wait (lock); lock_ns = int'(($realtime - t0) / 1000.0); end
      begin wait (cal_fail); end
      #30000000;
    join_any
    disable fork;
  endtask

  // cold start to lock at one ratio, then a long locked window
  task automatic cold_start(input int n, input int ideal_band);
    int lock_ns;
    int lors;
    logic [7:0] value;
    power_up();
    write(4'h1, 8'(n));
    read(4'h1, value);
    check(value == 8'(n), $sformatf("N %0d: ratio register reads %0d", n, value));
    lors = 0;
    fork begin forever @(posedge lor) lors++; end join_none
    start(lock_ns);
    check(!cal_fail, $sformatf("N %0d: no cal_fail", n));
    check(lock_ns > 0 && lock_ns < 25000, $sformatf("N %0d: lock at %0d ns", n, lock_ns));
    check(band == 6'(ideal_band) || band == 6'(ideal_band - 1) || band == 6'(ideal_band + 1),
          $sformatf("N %0d: band %0d, ideal %0d", n, band, ideal_band));
    check(ndiv == 5'(n), $sformatf("N %0d: ndiv %0d", n, ndiv));
    check(!cal && win_fell > 0.0 && cal_fell >= win_fell && acquiring > cal_fell,
          $sformatf("N %0d: cal fell at %0t, after the last window at %0t, before acquisition at %0t",
                    n, cal_fell, win_fell, acquiring));
    #1000000;
    check(gate_en && gate_on, $sformatf("N %0d: gate open under auto_gate", n));
    // long locked window: lock holds, skew stays small
    repeat (100) begin
      #1000000;
      check(lock, $sformatf("N %0d: lock holds", n));
      check(skew < 300.0 || skew > 19700.0, $sformatf("N %0d: skew %0.1f ps", n, skew));
    end
    check(lors == 0, $sformatf("N %0d: lor never raised (%0d)", n, lors));
    read(4'h5, value);
    check(value[0] && !value[1] && !value[2] && value[3] && !value[4],
          $sformatf("N %0d: status %b", n, value));
    read(4'h6, value);
    check(value[5:0] == band, $sformatf("N %0d: band register %0d", n, value));
    $display("N %0d: band %0d, lock at %0d ns, skew %0.1f ps, integral %0d", n, band, lock_ns, skew,
             $countones(tcode));
    disable fork;
  endtask

  // reference stopped in lock: lor, frozen integral, DCO running, relock without a search
  task automatic stop_in_lock(input bit level);
    int lock_ns;
    realtime last_edge;
    int periods;
    logic [126:0] held;
    logic [5:0] band_held;
    int searches;
    power_up();
    start(lock_ns);
    #2000000;
    check(lock, "locked before the stop");
    wait (reference == !level);
    @(reference);
    ref_on = 1'b0;
    last_edge = $realtime;
    if (level == 1'b0) last_edge = last_edge - ref_half;
    wait (lor);
    periods = int'(($realtime - last_edge) / 20000.0 + 0.999);
    #1;
    check(periods <= 8, $sformatf("stopped %s: lor after %0d periods", level ? "high" : "low", periods));
    check(!lock, "lock clears on lor");
    #200000;
    held = tcode;
    band_held = band;
    #2000000;
    check(tcode == held && kp == 3'd0, "integral frozen and kp 0 while the reference is away");
    check(dco_en && gate_en, "DCO and gate kept");
    searches = 0;
    fork begin forever @(posedge win) searches++; end join_none
    #7777;
    ref_on = 1'b1;
    last_edge = $realtime;
    wait (!lor);
    fork
      wait (lock);
      #10000000;
    join_any
    check(lock && band == band_held && searches == 0, $sformatf("relock without a search: lock %b band %0d", lock, band));
    $display("stopped %s: lor after %0d periods, relock %0.2f us after the return", level ? "high" : "low",
             periods, ($realtime - last_edge) / 1.0e6);
    disable fork;
  endtask

  // reference stopped during the search: lor within 8 periods, search again on return
  task automatic stop_in_search(input int n, input int after_ns, input bit level);
    realtime last_edge;
    int periods;
    power_up();
    write(4'h1, 8'(n));
    ref_half = 10000.0;
    ref_on = 1'b1;
    #55000;
    en = 1'b1;
    wait (dut.search);
    #(after_ns * 1000);
    wait (reference == !level);
    @(reference);
    ref_on = 1'b0;
    last_edge = level ? $realtime : $realtime - ref_half;
    fork
      wait (lor);
      #1000000;
    join_any
    disable fork;
    periods = int'(($realtime - last_edge) / 20000.0 + 0.999);
    check(lor && periods <= 8, $sformatf("N %0d, stopped %0d ns into the search: lor after %0d periods",
          n, after_ns, periods));
    #1000000;
    check(!cal_fail, "no cal_fail while the reference is away");
    check(cal, "cal held while the search waits for the reference");
    ref_on = 1'b1;
    fork
      wait (lock);
      wait (cal_fail);
      #25000000;
    join_any
    disable fork;
    check(lock && !cal_fail && ndiv == 5'(n), $sformatf("N %0d: lock after the search restarted", n));
  endtask

  // references no band can reach end in cal_fail
  task automatic bad_reference(input real half_ps, input string what);
    int lock_ns;
    power_up();
    ref_half = half_ps;
    ref_on = 1'b1;
    #55000;
    en = 1'b1;
    fork
      wait (cal_fail);
      wait (lock);
      #40000000;
    join_any
    disable fork;
    check(cal_fail && !lock, $sformatf("%s: cal_fail %b lock %b at %0t", what, cal_fail, lock, $time));
    check(!cal, $sformatf("%s: cal low once the search has failed", what));
  endtask

  // a band written by hand: no search, cal from en until the loop starts
  task automatic manual_band();
    int lock_ns;
    power_up();
    write(4'h0, 8'h03);
    write(4'h4, 8'd33);
    start(lock_ns);
    check(lock_ns > 0 && lock_ns < 25000 && band == 6'd33 && win_fell == 0.0,
          $sformatf("manual band: lock at %0d ns, band %0d, windows %b", lock_ns, band, win_fell != 0.0));
    check(!cal && cal_fell > 0.0 && acquiring > cal_fell,
          $sformatf("manual band: cal fell at %0t, before acquisition at %0t", cal_fell, acquiring));
  endtask

  // en falls with the gate open: codes hold until gate_on falls
  task automatic disable_with_gate();
    int lock_ns;
    logic [126:0] held_code;
    logic [5:0] held_band;
    logic [2:0] held_kp;
    logic [4:0] held_ratio;
    power_up();
    write(4'h1, 8'd8);
    start(lock_ns);
    #2000000;
    check(gate_on, "gate open before disable");
    wait (sd == 1'b0);
    held_code = tcode; held_band = band; held_kp = kp; held_ratio = ndiv;
    en = 1'b0;
    #1;
    check(!gate_en && !lock && !cal, "gate_en, lock and cal drop with en");
    while (gate_on) begin
      #100;
      if (gate_on)
        check(band == held_band && kp == held_kp && ndiv == held_ratio && div_rst_n &&
              $countones(tcode) <= $countones(held_code) + 1 && $countones(tcode) + 1 >= $countones(held_code),
              "codes hold while the gate closes");
    end
    #100000;
    check(band == 6'd32 && ndiv == 5'd16 && !div_rst_n && $countones(tcode) == 64,
          "codes reset once the gate has closed");
    // enable again at N = 8
    en = 1'b1;
    fork
      wait (lock);
      #30000000;
    join_any
    disable fork;
    check(lock, "lock after re-enable");
  endtask

  initial begin
    #1 rst_n = 1'b0;
    // ideal bands on the line at 64 units: 360.4 MHz + 13.2 MHz a band
    cold_start(16, 33);
    cold_start(8, 3);
    cold_start(12, 18);
    stop_in_lock(1'b1);
    stop_in_lock(1'b0);
    stop_in_search(8, 500, 1'b1);
    stop_in_search(8, 3300, 1'b0);
    stop_in_search(16, 6100, 1'b1);
    stop_in_search(8, 9100, 1'b0);
    bad_reference(50000.0, "10 MHz reference");
    bad_reference(4000.0, "125 MHz reference");
    disable_with_gate();
    manual_band();
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $stop(0);
    $finish(0);
  end

endmodule
