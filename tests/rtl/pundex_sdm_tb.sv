`timescale 1ps/1ps
module pundex_sdm_tb;

  localparam int Period = 5000;  // 200 MHz ck_sd

  logic         ck_sd = 1'b0;
  logic         rst_n = 1'b0;
  logic [14:0]  word = 15'h4000;
  logic         word_toggle = 1'b0;
  logic [126:0] tcode;
  logic         sd;

  `include "pundex_check.svh"

  pundex_sdm dut (.*);

  always #(Period / 2) ck_sd = ~ck_sd;

  task automatic cycles(input int n);
    repeat (n) @(negedge ck_sd);
  endtask

  // the sender's side: new word and a flip, held long after
  task automatic send(input logic [14:0] value);
    word        = value;
    word_toggle = ~word_toggle;
    cycles(4);
  endtask

  function automatic logic [126:0] thermometer(input int k);
    logic [126:0] t;
    for (int i = 0; i < 127; i++) t[i] = i < k;
    return t;
  endfunction

  initial begin
    cycles(3);
    check(tcode == thermometer(64) && !sd, "reset: mid-code, sd low");
    rst_n = 1'b1;
    cycles(3);
    check(tcode == thermometer(64) && !sd, "mid-code after release");

    // every integer, in a scrambled order so each step moves many bits
    for (int j = 0; j < 128; j++) begin
      int k;
      k = (j * 37) % 128;
      send({7'(k), 8'h00});
      check(tcode == thermometer(k), $sformatf("thermometer for %0d: %0d ones", k, $countones(tcode)));
    end

    // a word change without a flip is not taken
    send(15'h2a00);
    word = 15'h5500;
    cycles(10);
    check(tcode == thermometer(42), "no capture without a flip");

    // capture within three edges of a flip launched at the falling edge
    word_toggle = ~word_toggle;
    cycles(2);
    check(tcode == thermometer(42), "not yet after two edges");
    cycles(1);
    check(tcode == thermometer(85), "captured on the third edge");

    // modulator: any 256 cycles of a steady fraction hold exactly that many ones
    for (int f = 0; f < 256; f++) begin
      int ones;
      send({7'd100, 8'(f)});
      ones = 0;
      repeat (256) begin
        @(posedge ck_sd);
        #1 ones += sd;
      end
      check(ones == f, $sformatf("fraction %0d gave %0d ones in 256", f, ones));
      check(tcode == thermometer(100), "integer kept under the modulator");
    end

    // the modulator's pattern for 1/4: one carry in every four cycles
    send({7'd10, 8'd64});
    begin
      int gaps_ok;
      int last;
      int n;
      gaps_ok = 1;
      last = -1;
      for (n = 0; n < 64; n++) begin
        @(posedge ck_sd);
        #1 if (sd) begin
          if (last >= 0 && n - last != 4) gaps_ok = 0;
          last = n;
        end
      end
      check(gaps_ok == 1 && last >= 0, "one quarter: evenly spaced ones");
    end

    // reset in mid-run returns to mid-code
    send(15'h7fff);
    check(tcode == thermometer(127), "full scale");
    #1200 rst_n = 1'b0;
    #1;
    check(tcode == thermometer(64) && !sd, "asynchronous reset");
    cycles(2);
    rst_n = 1'b1;
    cycles(4);
    // toggle flops restart low: a high toggle reads as a flip
    check(tcode == (word_toggle ? thermometer(127) : thermometer(64)), "after release it follows the toggle");
    send(15'h0000);
    check(tcode == thermometer(0), "zero");
    cycles(20);
    check(!sd, "fraction zero keeps sd low");

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $stop(0);
    $finish(0);
  end

endmodule
