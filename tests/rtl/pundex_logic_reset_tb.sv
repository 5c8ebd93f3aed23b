`timescale 1ps/1ps
module pundex_logic_reset_tb;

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

  pundex_logic dut (
    .rst_n, .en, .\ref (reference), .clk_div, .ck_sd, .dec, .bias_ok, .gate_on, .cnt,
    .pclk, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata,
    .band, .tcode, .sd, .kp, .ndiv, .win, .cal, .div_rst_n, .bias_en, .dco_en, .gate_en,
    .lock, .lor, .cal_fail
  );

  // reference and register clocks always run; the DCO's clocks only when told
  bit divider_runs = 1'b0;
  always #10000 reference = ~reference;
  always #7000  pclk = ~pclk;
  always #10000 if (divider_runs) clk_div = ~clk_div;
  always #2500  if (divider_runs) ck_sd = ~ck_sd;

  int unknown = 0;
  int checks = 0;

  function automatic int unknown_bits(input logic [158:0] bits);
    int n = 0;
    for (int i = 0; i < 159; i++) if ($isunknown(bits[i])) n++;
    return n;
  endfunction

  // every output bit, and prdata at each of the 16 addresses
  task automatic check(input string phase);
    int n;
    n = unknown_bits({prdata, band, tcode, sd, kp, ndiv, win, cal, div_rst_n, bias_en, dco_en,
                      gate_en, lock, lor, cal_fail});
    for (int a = 0; a < 16; a++) begin
      @(negedge pclk);
      psel  = 1'b1;
      paddr = 4'(a);
      @(posedge pclk);
      penable = 1'b1;
      #1;
      for (int i = 0; i < 8; i++) if ($isunknown(prdata[i])) n++;
      @(negedge pclk);
      psel    = 1'b0;
      penable = 1'b0;
    end
    checks++;
    if (n != 0) $display("%s: %0d unknown output bits at %0t", phase, n, $time);
    unknown += n;
  endtask

  initial begin
    // power-on reset, from an unknown level, with every clock still
    #1 rst_n = 1'b0;
    #1;
    check("rst_n low, clocks still");
    #200000;
    check("rst_n low");

    // released with en low, the DCO's clocks held still
    rst_n = 1'b1;
    #400000;
    check("en low, clk_div and ck_sd still");

    // the same with them running
    divider_runs = 1'b1;
    #400000;
    check("en low, clk_div and ck_sd running");

    // enable: the bias comes up, the ring runs, the search starts
    en = 1'b1;
    #500000;
    check("en high, bias not ready");
    bias_ok = 1'b1;
    cnt = 10'd256;
    for (int i = 0; i < 20; i++) begin
      #500000;
      dec = ~dec;
      check("en high, searching");
    end

    // disable and power-on reset again with the clocks stopped
    en = 1'b0;
    #400000;
    check("en low again");
    divider_runs = 1'b0;
    rst_n = 1'b0;
    #100000;
    rst_n = 1'b1;
    #400000;
    check("reset again, clk_div and ck_sd still");

    $display("%0d checks", checks);
    $display("unknown_outputs = %0d", unknown);
    $finish(0);
  end

endmodule
