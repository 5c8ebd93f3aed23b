`timescale 1ps/1ps
module pundex_integ_tb;

  localparam int Period = 20000;  // 50 MHz clk_div

  logic        clk_div = 1'b0;
  logic        rst_n = 1'b0;
  logic        dec = 1'b0;
  logic [2:0]  ki = 3'd0;
  logic [1:0]  fine = 2'd0;
  logic        freeze = 1'b0;
  logic [14:0] preset = 15'd0;
  logic        preset_load = 1'b0;
  logic [14:0] word;
  logic        int_rail;
  logic        word_toggle;

  `include "pundex_check.svh"

  pundex_integ dut (.*);

  always #(Period / 2) clk_div = ~clk_div;

  // inputs move on the falling edge, as a clean launch from clk_div
  task automatic cycles(input int n);
    repeat (n) @(negedge clk_div);
  endtask

  // word settles on the copy: freeze, then let the hand-off finish
  task automatic settle();
    freeze = 1'b1;
    cycles(4);
  endtask

  // toggle watch: every word change comes with one flip, at least two cycles apart
  logic [14:0] last_word;
  logic        last_toggle;
  int          last_change;
  int          cycle_count = 0;
  int          changes = 0;
  always @(posedge clk_div) begin
    #1;
    cycle_count++;
    if (rst_n && dut.run_n) begin
      if (word != last_word) begin
        changes++;
        check(word_toggle != last_toggle, "toggle flips with a new word");
        check(cycle_count - last_change >= 2, "word holds two cycles");
        last_change = cycle_count;
      end else begin
        check(word_toggle == last_toggle, "toggle still while the word holds");
      end
    end
    last_word   = word;
    last_toggle = word_toggle;
  end

  task automatic load(input logic [14:0] value);
    preset      = value;
    preset_load = 1'b1;
    cycles(1);
    preset_load = 1'b0;
  endtask

  // from a preset, n steps of dec, then the copy must read the sum
  task automatic ramp(input logic [14:0] start, input bit up, input int k, input int n);
    int expect_word;
    int expect_rail;
    freeze = 1'b1;
    dec    = up;
    ki     = 3'(k);
    cycles(3);
    load(start);
    freeze = 1'b0;
    cycles(n);
    settle();
    // in quarter LSBs, the accumulator's guard bits; the last step clamps
    // whenever the sum leaves the range
    expect_word = up ? 4 * int'(start) + n * (4 << k >> fine) : 4 * int'(start) - n * (4 << k >> fine);
    expect_rail = expect_word > 4 * 32767 + 3 || expect_word < 0;
    if (expect_word > 4 * 32767 + 3) expect_word = 4 * 32767 + 3;
    if (expect_word < 0)             expect_word = 0;
    expect_word = expect_word / 4;
    check(word == 15'(expect_word), $sformatf("ramp %s ki %0d fine %0d from %h: word %h, want %h",
          up ? "up" : "down", k, fine, start, word, 15'(expect_word)));
    check(int_rail == expect_rail[0], $sformatf("ramp ki %0d int_rail %b", k, int_rail));
  endtask

  initial begin
    cycles(3);
    check(word == 15'h4000 && !int_rail && !word_toggle, "reset: mid-code, no rail, toggle low");
    freeze = 1'b1;
    rst_n = 1'b1;
    cycles(3);
    check(word == 15'h4000, "idle after release");

    // ramps at every ki, both ways, away from the rails
    for (int k = 0; k < 8; k++) begin
      ramp(15'h4000, 1'b1, k, 37);
      ramp(15'h4000, 1'b0, k, 37);
    end

    // a half and a quarter of 2**ki LSBs a cycle
    for (int f = 1; f < 3; f++) begin
      fine = 2'(f);
      for (int k = 0; k < 3; k++) begin
        ramp(15'h4000, 1'b1, k, 37);
        ramp(15'h4000, 1'b0, k, 37);
      end
      ramp(15'h7ff0, 1'b1, 2, 80);
      check(word == 15'h7fff && int_rail, $sformatf("fine %0d: clamp high", f));
      ramp(15'h0008, 1'b0, 0, 40);
      check(word == 15'h0000 && int_rail, $sformatf("fine %0d: clamp low", f));
    end
    fine = 2'd0;

    // clamps at full scale and at zero, flagged while pinned
    ramp(15'h7f00, 1'b1, 3, 40);
    check(word == 15'h7fff && int_rail, "clamp high");
    ramp(15'h0100, 1'b0, 3, 40);
    check(word == 15'h0000 && int_rail, "clamp low");
    ramp(15'h7ffe, 1'b1, 0, 1);
    check(word == 15'h7fff && !int_rail, "reaching full scale exactly is no clamp");
    // the rail clears on the first step back
    ramp(15'h7f00, 1'b1, 7, 4);
    check(int_rail, "pinned at the top");
    freeze = 1'b0;
    dec = 1'b0;
    cycles(5);
    settle();
    check(!int_rail && word < 15'h7fff, "rail clears when it steps back");

    // freeze holds word, rail and toggle
    ramp(15'h0010, 1'b0, 5, 3);
    check(int_rail, "rail before freeze");
    freeze = 1'b1;
    dec = 1'b1;
    begin
      logic [14:0] held;
      int flips;
      held  = word;
      flips = changes;
      cycles(50);
      check(word == held && int_rail && changes == flips, "freeze holds word, rail and toggle");
    end

    // preset beats freeze and clears the rail
    load(15'h1234);
    cycles(3);
    check(word == 15'h1234 && !int_rail, "preset under freeze");

    // dec goes through two flops: a change reaches the word on the third edge
    freeze = 1'b1;
    dec = 1'b1;
    ki = 3'd0;
    cycles(3);
    load(15'h2000);
    freeze = 1'b0;
    cycles(10);                  // ten up steps
    dec = 1'b0;
    cycles(10);                  // two more up (in the flops), then eight down
    settle();
    check(word == 15'h2000 + 15'd12 - 15'd8, $sformatf("dec latency two cycles: word %h", word));

    // dither in lock: the copy keeps within four steps of the start
    // (two stale decisions in the flops, and the copy may sit on one side)
    freeze = 1'b1;
    ki = 3'd2;
    cycles(3);
    load(15'h3000);
    freeze = 1'b0;
    for (int i = 0; i < 64; i++) begin
      dec = i[0];
      cycles(1);
      check(word >= 15'h3000 - 15'd16 && word <= 15'h3000 + 15'd16,
            $sformatf("dither stays near the start: %h", word));
    end
    settle();

    // asynchronous reset in mid-run
    freeze = 1'b0;
    dec = 1'b1;
    ki = 3'd7;
    cycles(5);
    #3000 rst_n = 1'b0;
    #1;
    check(word == 15'h4000 && !int_rail && !word_toggle, "asynchronous reset");
    cycles(2);
    rst_n = 1'b1;
    cycles(1);
    check(word == 15'h4000, "held through the release flops");

    check(changes > 100, $sformatf("toggle watch saw %0d changes", changes));
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $stop(0);
    $finish(0);
  end

endmodule
