module pundex_lockdet #(
  parameter int LockLimit = 10,   // up votes within 32 +- this for lock
  // A locked loop with -95 dBc/Hz at 1 MHz walks about 3 ps a cycle, so the up
  // count has a sigma near 6: 16 is beyond 2.5 sigma, and four such windows in
  // a row are about 1e-9 a window.
  parameter int LossLimit = 16,
  parameter int LossWindows = 4
) (
  input  logic clk_div,
  input  logic rst_n,
  input  logic enable,
  input  logic dec,
  input  logic int_rail,
  input  logic lor,
  output logic lock
);

  localparam int Half = 32;

  logic       up;
  logic [5:0] cycle;
  logic [6:0] ups;
  logic [6:0] total;
  logic [6:0] distance;
  logic       balanced;
  logic       beyond;
  logic       rail_seen;
  logic       good;
  logic [2:0] bad;

  pundex_sync decision_sync (.clk(clk_div), .rst_n, .d(dec), .q(up));

  // votes over 64 cycles
  assign total    = ups + 7'(up);
  assign distance = total >= 7'(Half) ? total - 7'(Half) : 7'(Half) - total;
  assign balanced = distance <= 7'(LockLimit);
  assign beyond   = distance > 7'(LossLimit);

  always_ff @(posedge clk_div or negedge rst_n)
    if (!rst_n) begin
      cycle     <= 6'd0;
      ups       <= 7'd0;
      rail_seen <= 1'b0;
      good      <= 1'b0;
      bad       <= 3'd0;
      lock      <= 1'b0;
    end else if (!enable || lor || int_rail) begin
      cycle     <= 6'd0;
      ups       <= 7'd0;
      rail_seen <= int_rail;
      good      <= 1'b0;
      bad       <= 3'd0;
      lock      <= 1'b0;
    end else if (cycle != 6'd63) begin
      cycle <= cycle + 6'd1;
      ups   <= total;
    end else begin
      cycle     <= 6'd0;
      ups       <= 7'd0;
      rail_seen <= 1'b0;

      // two balanced windows in a row set lock
      good <= balanced && !rail_seen;
      if (balanced && !rail_seen && good)
        lock <= 1'b1;

      // once set, only a run of windows far off balance clears it
      if (!beyond) begin
        bad <= 3'd0;
      end else if (bad == 3'(LossWindows - 1)) begin
        bad  <= 3'd0;
        lock <= 1'b0;
      end else begin
        bad <= bad + 3'd1;
      end
    end

endmodule
