module pundex_integ (
  input  logic        clk_div,
  input  logic        rst_n,
  input  logic        dec,
  input  logic [2:0]  ki,
  input  logic [1:0]  fine = 2'd0,  // the step is 2**ki LSBs over 2**fine (fine <= 2)
  input  logic        freeze,
  input  logic [14:0] preset,
  input  logic        preset_load,
  input  logic [6:0]  boost = 7'd0,
  output logic [14:0] word,
  output logic        int_rail,
  output logic        word_toggle
);

  // word is 7.8 unsigned: integer to the thermometer DAC, fraction to the modulator;
  // the accumulator carries two guard bits below it, so the step can be a quarter LSB
  localparam logic [16:0] MidCode  = 17'h10000;  // 64.0
  localparam logic [16:0] FullCode = 17'h1ffff;  // 127 + 1023/1024

  logic        run_n;
  logic [1:0]  dec_sync;
  logic [16:0] acc;
  logic        hold;

  pundex_reset_sync reset_release (.clk(clk_div), .rst_n, .run_n);

  // dec 1: DCO late, count up
  always_ff @(posedge clk_div or negedge run_n)
    if (!run_n) dec_sync <= 2'b00;
    else        dec_sync <= {dec_sync[0], dec};

  logic [17:0] step;
  logic [17:0] sum;
  logic [17:0] diff;
  logic        up;
  logic        over;
  logic        under;
  logic [16:0] acc_next;
  logic        rail_next;

  // 2**ki LSBs over 2**fine a cycle, saturating; preset_load beats freeze beats the step
  assign step  = 18'd1 << (4'(ki) + 4'd2 - 4'(fine));
  assign sum   = {1'b0, acc} + step;
  assign diff  = {1'b0, acc} - step;
  assign up    = dec_sync[1];
  assign over  = sum[17];
  assign under = diff[17];

  always_comb begin
    acc_next  = acc;
    rail_next = int_rail;
    if (preset_load) begin
      acc_next  = {preset, 2'b00};
      rail_next = 1'b0;
    end else if (!freeze) begin
      if (up) begin
        rail_next = over;
        acc_next  = over ? FullCode : 17'(sum);
      end else begin
        rail_next = under;
        acc_next  = under ? 17'd0 : 17'(diff);
      end
    end
  end

  always_ff @(posedge clk_div or negedge run_n)
    if (!run_n) begin
      acc      <= MidCode;
      int_rail <= 1'b0;
    end else begin
      acc      <= acc_next;
      int_rail <= rail_next;
    end

  // acquisition: the copy sent on is the integral plus or minus boost units by
  // the same decision, clamped
  logic [15:0] lifted;
  logic [15:0] lowered;
  logic [14:0] target;

  assign lifted  = {1'b0, acc_next[16:2]} + {1'b0, boost, 8'd0};
  assign lowered = {1'b0, acc_next[16:2]} - {1'b0, boost, 8'd0};

  assign target = up ? (lifted[15] ? 15'h7fff : lifted[14:0])
                     : (lowered[15] ? 15'd0 : lowered[14:0]);

  // hand-off copy for the ck_sd domain
  // At N = 8 a clk_div period is two ck_sd periods and the receiver may need
  // three ck_sd edges to capture, so a new copy waits at least two periods.
  always_ff @(posedge clk_div or negedge run_n)
    if (!run_n) begin
      word        <= MidCode[16:2];
      word_toggle <= 1'b0;
      hold        <= 1'b0;
    end else if (!hold && target != word) begin
      word        <= target;
      word_toggle <= ~word_toggle;
      hold        <= 1'b1;
    end else begin
      hold        <= 1'b0;
    end

endmodule
