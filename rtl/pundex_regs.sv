module pundex_regs #(
  parameter int DefaultKp = 1,
  parameter int DefaultKi = 0
) (
  input  logic       pclk,
  input  logic       rst_n,
  input  logic       psel,
  input  logic       penable,
  input  logic       pwrite,
  input  logic [3:0] paddr,
  input  logic [7:0] pwdata,
  output logic [7:0] prdata,
  input  logic       en,
  input  logic       lock,
  input  logic       lor,
  input  logic       cal_fail,
  input  logic       cal_done,
  input  logic       int_rail,
  input  logic [5:0] band,
  input  logic [7:0] integral,
  output logic       auto_gate,
  output logic       band_manual,
  output logic [4:0] ndiv,
  output logic [2:0] kp,
  output logic [2:0] ki,
  output logic [5:0] band_override
);

  localparam logic [3:0] Control  = 4'h0;
  localparam logic [3:0] Ratio    = 4'h1;
  localparam logic [3:0] Kp       = 4'h2;
  localparam logic [3:0] Ki       = 4'h3;
  localparam logic [3:0] Band     = 4'h4;
  localparam logic [3:0] Status   = 4'h5;
  localparam logic [3:0] BandRead = 4'h6;
  localparam logic [3:0] Integral = 4'h7;

  logic        run_n;
  logic        enabled;
  logic [4:0]  flags;
  logic [5:0]  band_seen;
  logic [7:0]  integral_seen;
  logic        write;
  logic [4:0]  ratio;

  pundex_reset_sync reset_release (.clk(pclk), .rst_n, .run_n);

  // status: band is static once chosen; a moving integral may read torn
  pundex_sync #(.Width(20)) status_sync (
    .clk(pclk), .rst_n(run_n),
    .d({en, int_rail, cal_done, cal_fail, lor, lock, band, integral}),
    .q({enabled, flags, band_seen, integral_seen})
  );

  // settings are written only while en is low, so the other domains see them static
  assign write = psel && penable && pwrite && !enabled;

  // ratios outside 8 to 16 are clamped
  assign ratio = pwdata < 8'd8  ? 5'd8
               : pwdata > 8'd16 ? 5'd16
               : pwdata[4:0];

  always_ff @(posedge pclk or negedge run_n)
    if (!run_n) begin
      auto_gate     <= 1'b1;
      band_manual   <= 1'b0;
      ndiv          <= 5'd16;
      kp            <= 3'(DefaultKp);
      ki            <= 3'(DefaultKi);
      band_override <= 6'd32;
    end else if (write) begin
      case (paddr)
        Control: {band_manual, auto_gate} <= pwdata[1:0];
        Ratio:   ndiv <= ratio;
        Kp:      kp <= pwdata[2:0];
        Ki:      ki <= pwdata[2:0];
        Band:    band_override <= pwdata[5:0];
        default: ;
      endcase
    end

  always_comb
    if (!psel || pwrite) prdata = 8'd0;
    else
      case (paddr)
        Control:  prdata = {6'd0, band_manual, auto_gate};
        Ratio:    prdata = {3'd0, ndiv};
        Kp:       prdata = {5'd0, kp};
        Ki:       prdata = {5'd0, ki};
        Band:     prdata = {2'd0, band_override};
        Status:   prdata = {3'd0, flags};
        BandRead: prdata = {2'd0, band_seen};
        Integral: prdata = integral_seen;
        default:  prdata = 8'd0;
      endcase

endmodule
