`timescale 1ps/1ps
module pundex_lor_tb;

  logic reference = 1'b0;
  logic ref_rst_n;
  logic ck_sd = 1'b0;
  logic rst_n;
  logic armed = 1'b0;
  logic lor;
  logic slow;

  `include "pundex_check.svh"

  pundex_lor dut (.*);

  int  ref_half = 10000;
  bit  ref_on = 1'b0;
  int  sd_half = 2500;
  int  sd_offset = 0;
  bit  sd_on = 1'b0;

  initial forever begin
    wait (ref_on);
    #(ref_half) if (ref_on) reference = ~reference;
  end

  initial forever begin
    wait (sd_on);
    #(sd_offset);
    while (sd_on) #(sd_half) ck_sd = ~ck_sd;
  end

  int raised;
  always @(posedge lor) raised++;

  task automatic restart(input int ref_half_ps, input int sd_half_ps, input int offset_ps);
    ref_on = 1'b0;
    sd_on = 1'b0;
    armed = 1'b0;
    #50000;
    ref_rst_n = 1'b0;
    rst_n = 1'b0;
    reference = 1'b0;
    ck_sd = 1'b0;
    ref_half = ref_half_ps;
    sd_half = sd_half_ps;
    sd_offset = offset_ps;
    #1000;
    ref_rst_n = 1'b1;
    rst_n = 1'b1;
    ref_on = 1'b1;
    sd_on = 1'b1;
    repeat (4) @(posedge ck_sd);
    armed = 1'b1;
    raised = 0;
  endtask

  // no lor at any ck_sd the DCO can make while the reference runs
  task automatic no_alias(input int sd_half_ps, input int offset_ps);
    restart(10000, sd_half_ps, offset_ps);
    repeat (20000) @(posedge ck_sd);
    check(raised == 0 && !lor && !slow, $sformatf("ck_sd %0d MHz, offset %0d ps: no lor (%0d raised)",
          500000 / sd_half_ps, offset_ps, raised));
  endtask

  // a jump of the DCO's frequency, as between search steps, raises no lor
  task automatic frequency_step(input int from_half_ps, input int to_half_ps);
    restart(10000, from_half_ps, 1700);
    repeat (500) @(posedge ck_sd);
    sd_half = to_half_ps;
    repeat (2000) @(posedge ck_sd);
    check(raised == 0, $sformatf("ck_sd %0d to %0d MHz: no lor", 500000 / from_half_ps, 500000 / to_half_ps));
  endtask

  // in lock: the reference stops; lor in reference periods after its last edge
  real worst = 0.0;
  task automatic stop_and_return(input int sd_half_ps, input bit level, input int offset_ps);
    realtime last_edge;
    realtime back;
    int periods;
    restart(10000, sd_half_ps, offset_ps);
    repeat (50) @(posedge reference);
    if (level) begin
      @(posedge reference);
      last_edge = $realtime;
    end else begin
      @(negedge reference);
      last_edge = $realtime - ref_half;
    end
    ref_on = 1'b0;
    fork
      wait (lor);
      #400000;
    join_any
    disable fork;
    if (($realtime - last_edge) / 20000.0 > worst) worst = ($realtime - last_edge) / 20000.0;
    periods = int'(($realtime - last_edge) / 20000.0 + 0.999);
    check(lor && periods <= 8, $sformatf("ck_sd %0d MHz, stopped %s at offset %0d: lor after %0d periods",
          500000 / sd_half_ps, level ? "high" : "low", offset_ps, periods));
    #300000;
    check(lor, "lor holds while the reference is away");
    ref_on = 1'b1;
    back = $realtime;
    fork
      wait (!lor);
      #1000000;
    join_any
    disable fork;
    periods = int'(($realtime - back) / 20000.0);
    check(!lor && periods >= 8 && periods <= 12, $sformatf("lor clears %0d periods after the return", periods));
  endtask

  // a reference that slows down suddenly raises lor and keeps it
  task automatic slowed_reference(input int ref_half_ps, input int sd_half_ps);
    restart(10000, sd_half_ps, 3000);
    repeat (200) @(posedge ck_sd);
    ref_half = ref_half_ps;
    repeat (5000) @(posedge ck_sd);
    check(lor && raised == 1, $sformatf("reference slowed to %0d MHz, ck_sd %0d MHz: lor held (%0d raised)",
          500000 / ref_half_ps, 500000 / sd_half_ps, raised));
  endtask

  // A reference slow from the start is learnt, and slow flags it once a window
  // count could wrap. Past 18 samples, before any gap is known, it reads as lost.
  task automatic slow_reference(input int ref_half_ps, input int sd_half_ps, input bit flagged);
    restart(ref_half_ps, sd_half_ps, 3000);
    repeat (5000) @(posedge ck_sd);
    check((slow || lor) == flagged, $sformatf("reference %0d MHz, ck_sd %0d MHz: slow %b lor %b",
          500000 / ref_half_ps, 500000 / sd_half_ps, slow, lor));
  endtask

  initial begin
    // ck_sd from 62 MHz (a 250 MHz DCO) to 400 MHz
    for (int o = 0; o < 4; o++) begin
      no_alias(8065, o * 1700);
      no_alias(6667, o * 1700);
      no_alias(5000, o * 1300);
      no_alias(3333, o * 900);
      no_alias(2500, o * 700);
      no_alias(1923, o * 500);
      no_alias(1250, o * 300);
    end
    frequency_step(8065, 5000);
    frequency_step(5000, 2500);
    frequency_step(2500, 1600);

    // in lock at N = 8, 12 and 16, and at the DCO's slowest
    for (int o = 0; o < 8; o++) begin
      stop_and_return(5000, 1'b1, o * 1250);
      stop_and_return(5000, 1'b0, o * 1250);
      stop_and_return(3333, o[0], o * 830);
      stop_and_return(2500, 1'b1, o * 625);
      stop_and_return(2500, 1'b0, o * 625);
      stop_and_return(8065, o[0], o * 2000);
      stop_and_return(1250, o[0], o * 300);
    end
    $display("worst lor latency %0.2f periods after the last edge", worst);

    slowed_reference(50000, 2500);
    slowed_reference(100000, 8065);
    slowed_reference(50000, 5000);
    slow_reference(50000, 2500, 1'b1);   // 10 MHz against an 800 MHz DCO: 20 samples
    slow_reference(50000, 8065, 1'b0);   // against a 250 MHz DCO: 6 samples, no wrap
    slow_reference(25000, 2000, 1'b1);   // 20 MHz against 1 GHz: 12.5 samples
    slow_reference(35000, 4000, 1'b0);   // 14 MHz against 500 MHz: 9 samples, no wrap
    slow_reference(10000, 1250, 1'b0);   // 50 MHz against 1.6 GHz: 8 samples

    // not armed: silent
    restart(10000, 2500, 0);
    repeat (50) @(posedge ck_sd);
    armed = 1'b0;
    ref_on = 1'b0;
    repeat (200) @(posedge ck_sd);
    check(!lor && raised == 0, "no lor while not armed");
    ref_on = 1'b1;
    armed = 1'b1;
    repeat (50) @(posedge ck_sd);
    ref_on = 1'b0;
    repeat (50) @(posedge ck_sd);
    check(lor, "lor once armed");

    // no edge at all after arming: flagged by the limit before any gap is known
    restart(10000, 2500, 0);
    armed = 1'b0;
    ref_on = 1'b0;
    repeat (5) @(posedge ck_sd);
    armed = 1'b1;
    repeat (30) @(posedge ck_sd);
    check(lor, "lor without any gap learnt");

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $stop(0);
    $finish(0);
  end

endmodule
