`timescale 1ps/1ps
module pundex_regs_tb;

  logic       pclk = 1'b0;
  logic       rst_n;
  logic       psel = 1'b0;
  logic       penable = 1'b0;
  logic       pwrite = 1'b0;
  logic [3:0] paddr = 4'd0;
  logic [7:0] pwdata = 8'd0;
  logic [7:0] prdata;
  logic       en = 1'b0;
  logic       lock = 1'b0;
  logic       lor = 1'b0;
  logic       cal_fail = 1'b0;
  logic       cal_done = 1'b0;
  logic       int_rail = 1'b0;
  logic [5:0] band = 6'd0;
  logic [7:0] integral = 8'd0;
  logic       auto_gate;
  logic       band_manual;
  logic [4:0] ndiv;
  logic [2:0] kp;
  logic [2:0] ki;
  logic [5:0] band_override;

  `include "pundex_check.svh"

  pundex_regs dut (.*);

  always #5000 pclk = ~pclk;

  task automatic write(input logic [3:0] address, input logic [7:0] value);
    @(negedge pclk);
    psel = 1'b1; pwrite = 1'b1; paddr = address; pwdata = value;
    @(negedge pclk);
    penable = 1'b1;
    @(negedge pclk);
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0; pwdata = 8'hxx;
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

  task automatic expect_read(input logic [3:0] address, input logic [7:0] want, input string what);
    logic [7:0] value;
    read(address, value);
    check(value === want, $sformatf("%s: address %0d reads %h, want %h", what, address, value, want));
  endtask

  initial begin
    logic [7:0] value;
    #1 rst_n = 1'b0;
    #20000 rst_n = 1'b1;
    repeat (3) @(negedge pclk);

    // reset values: a normal enable at N = 16 with no write
    expect_read(4'h0, 8'h01, "reset control: auto_gate");
    expect_read(4'h1, 8'd16, "reset ratio");
    expect_read(4'h2, 8'd1, "reset kp");
    expect_read(4'h3, 8'd0, "reset ki");
    expect_read(4'h4, 8'd32, "reset band override");
    expect_read(4'h5, 8'h00, "reset status");
    check(auto_gate && !band_manual && ndiv == 5'd16 && kp == 3'd1 && ki == 3'd0 && band_override == 6'd32,
          "reset outputs");

    // writes and read-back
    write(4'h0, 8'hfe);
    expect_read(4'h0, 8'h02, "control: band_manual only");
    check(!auto_gate && band_manual, "control outputs");
    write(4'h2, 8'h05);
    write(4'h3, 8'h06);
    write(4'h4, 8'h2a);
    expect_read(4'h2, 8'h05, "kp");
    expect_read(4'h3, 8'h06, "ki");
    expect_read(4'h4, 8'h2a, "band override");
    check(kp == 3'd5 && ki == 3'd6 && band_override == 6'd42, "setting outputs");

    // ratios clamped to 8 .. 16
    write(4'h1, 8'd12);
    expect_read(4'h1, 8'd12, "ratio 12");
    write(4'h1, 8'd3);
    expect_read(4'h1, 8'd8, "ratio 3 clamps to 8");
    write(4'h1, 8'd20);
    expect_read(4'h1, 8'd16, "ratio 20 clamps to 16");
    write(4'h1, 8'd9);
    check(ndiv == 5'd9, "ratio output");

    // a write phase without penable writes nothing; status is read-only
    @(negedge pclk);
    psel = 1'b1; pwrite = 1'b1; paddr = 4'h1; pwdata = 8'd14;
    @(negedge pclk);
    psel = 1'b0; pwrite = 1'b0;
    expect_read(4'h1, 8'd9, "no write without penable");
    write(4'h5, 8'hff);
    expect_read(4'h5, 8'h00, "status is read-only");

    // settings are static while enabled
    en = 1'b1;
    repeat (3) @(negedge pclk);
    write(4'h1, 8'd15);
    write(4'h2, 8'd1);
    expect_read(4'h1, 8'd9, "ratio held while enabled");
    expect_read(4'h2, 8'd5, "kp held while enabled");
    en = 1'b0;
    repeat (3) @(negedge pclk);
    write(4'h1, 8'd15);
    expect_read(4'h1, 8'd15, "ratio written after disable");

    // status bits, one at a time, through the synchronisers
    {int_rail, cal_done, cal_fail, lor, lock} = 5'b00001;
    for (int i = 0; i < 5; i++) begin
      repeat (3) @(negedge pclk);
      expect_read(4'h5, 8'(1 << i), $sformatf("status bit %0d", i));
      {int_rail, cal_done, cal_fail, lor, lock} = {int_rail, cal_done, cal_fail, lor, lock} << 1;
    end
    band = 6'd37;
    integral = 8'hb5;
    repeat (3) @(negedge pclk);
    expect_read(4'h6, 8'd37, "band");
    expect_read(4'h7, 8'hb5, "integral");

    // unused addresses and idle bus read 0
    for (int a = 8; a < 16; a++) expect_read(4'(a), 8'h00, "unused address");
    @(negedge pclk);
    paddr = 4'h1;
    #1 check(prdata == 8'h00, "prdata 0 while not selected");

    // reset returns every setting
    rst_n = 1'b0;
    #1 check(auto_gate && !band_manual && ndiv == 5'd16 && kp == 3'd1 && ki == 3'd0 && band_override == 6'd32,
             "asynchronous reset");
    #20000 rst_n = 1'b1;

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $stop(0);
    $finish(0);
  end

endmodule
