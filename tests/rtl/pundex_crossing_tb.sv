`timescale 1ps/1ps
module pundex_crossing_tb;

  localparam int DcoPeriod = 1250;  // 800 MHz

  logic         clk_div = 1'b0;
  logic         ck_sd = 1'b0;
  logic         rst_n = 1'b0;
  logic         dec = 1'b0;
  logic [2:0]   ki = 3'd3;
  logic         freeze = 1'b0;
  logic [14:0]  preset = 15'd0;
  logic         preset_load = 1'b0;
  logic [14:0]  word;
  logic         int_rail;
  logic         word_toggle;
  logic [126:0] tcode;
  logic         sd;

  `include "pundex_check.svh"

  pundex_integ integ (.*);
  pundex_sdm sdm (.*);

  // both clocks from one DCO: clk_div = fdco/N, ck_sd = fdco/4 at an offset
  int seed = 11;
  int div_half;
  int sd_half;
  int sd_offset;
  bit run_clocks = 1'b0;

  always begin
    wait (run_clocks);
    #(div_half) clk_div = ~clk_div;
  end

  initial forever begin
    wait (run_clocks);
    #(sd_offset);
    while (run_clocks) #(sd_half) ck_sd = ~ck_sd;
  end

  // every copy must be captured before the next, with one ck_sd period to spare
  // (a metastable first flop may cost one edge)
  int  changes;
  int  captures;
  time last_capture;
  logic [14:0] last_word;
  always @(posedge ck_sd) if (sdm.run_n && sdm.capture) begin
    captures++;
    last_capture = $time;
    check(sdm.word == last_word, "captured the held copy");
  end
  always @(word) if (integ.run_n) begin
    check(captures == changes, $sformatf("copy %0d captured before the next", changes));
    check($time - last_capture >= 2 * sd_half, $sformatf("a ck_sd period to spare: %0t after capture, div %0d sd %0d", $time - last_capture, div_half, sd_half));
    changes++;
    last_word = word;
  end

  function automatic logic [126:0] thermometer(input int k);
    logic [126:0] t;
    for (int i = 0; i < 127; i++) t[i] = i < k;
    return t;
  endfunction

  task automatic run(input int n, input int offset_eighths, input int detune);
    div_half  = n * DcoPeriod / 2;
    sd_half   = 2 * DcoPeriod + detune;
    sd_offset = offset_eighths * DcoPeriod / 2 + 1;
    rst_n     = 1'b0;
    changes   = 0;
    captures  = 0;
    last_capture = 0;
    last_word = 15'h4000;
    run_clocks = 1'b1;
    #(4 * n * DcoPeriod);
    rst_n = 1'b1;
    repeat (1500) begin
      @(negedge clk_div);
      dec = {$random(seed)} % 4 != 0;
      ki  = ({$random(seed)} % 8 == 0) ? 3'd7 : 3'd3;
    end
    freeze = 1'b1;
    repeat (6) @(negedge clk_div);
    check(captures == changes && changes > 500,
          $sformatf("N %0d offset %0d: %0d copies, %0d captures", n, offset_eighths, changes, captures));
    check(tcode == thermometer(word[14:8]), $sformatf("N %0d: tcode follows the word", n));
    freeze = 1'b0;
    run_clocks = 1'b0;
    #(20 * DcoPeriod);
  endtask

  initial begin
    for (int n = 8; n <= 16; n++)
      for (int o = 0; o < 8; o++)
        run(n, o, 0);
    // a drifting phase sweeps every alignment; ck_sd is never slower than fdco/4
    run(8, 0, -3);
    run(11, 0, -2);
    run(16, 0, -5);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $stop(0);
    $finish(0);
  end

endmodule
