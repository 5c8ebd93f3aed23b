`timescale 1ps/1ps

module pundex_logic_bench #(
  parameter int SlewKi = 0   // pundex_logic's slew gear, off unless a suite turns it on
) (
  input  logic        rst_n,
  input  logic        en,
  input  logic        \ref ,
  input  logic        clk_div,
  input  logic        ck_sd,
  input  logic        dec,
  input  logic        bias_ok,
  input  logic        gate_on,
  input  logic [9:0]  cnt,
  input  logic        pclk,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [3:0]  paddr,
  input  logic [7:0]  pwdata,
  output logic [7:0]  prdata,
  output logic [31:0] state
);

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
  logic         thermometer;
  logic [6:0]   ones;

  pundex_logic #(.SlewKi(SlewKi)) dut (.*);

  // one read a plant event: every output packed, tcode as its count of ones
  assign thermometer = (tcode & (tcode + 127'd1)) == 127'd0;
  assign ones = 7'($countones(tcode));
  assign state = {thermometer, lock, lor, cal_fail, gate_en, dco_en, bias_en, div_rst_n,
                  cal, win, kp, ndiv, band, ones, sd};

endmodule
