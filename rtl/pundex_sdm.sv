module pundex_sdm (
  input  logic         ck_sd,
  input  logic         rst_n,
  input  logic [14:0]  word,
  input  logic         word_toggle,
  output logic [126:0] tcode,
  output logic         sd
);

  logic         run_n;
  logic [2:0]   toggle_sync;
  logic         capture;
  logic [7:0]   fraction;
  logic [7:0]   phase;
  logic [8:0]   phase_sum;
  logic [6:0]   integer_part;
  logic [126:0] tcode_next;

  pundex_reset_sync reset_release (.clk(ck_sd), .rst_n, .run_n);

  // word is held by the sender from its toggle flip until well after capture
  always_ff @(posedge ck_sd or negedge run_n)
    if (!run_n) toggle_sync <= 3'b000;
    else        toggle_sync <= {toggle_sync[1:0], word_toggle};

  assign capture = toggle_sync[2] ^ toggle_sync[1];

  // integer k lights t0 .. t(k-1)
  assign integer_part = word[14:8];
  always_comb
    for (int i = 0; i < 127; i++)
      tcode_next[i] = integer_part > 7'(i);

  always_ff @(posedge ck_sd or negedge run_n)
    if (!run_n) begin
      tcode    <= {63'd0, {64{1'b1}}};  // mid-code 64
      fraction <= 8'd0;
    end else if (capture) begin
      tcode    <= tcode_next;
      fraction <= word[7:0];
    end

  // first order: the carry is the extra unit
  assign phase_sum = {1'b0, phase} + {1'b0, fraction};

  always_ff @(posedge ck_sd or negedge run_n)
    if (!run_n) begin
      phase <= 8'd0;
      sd    <= 1'b0;
    end else begin
      phase <= phase_sum[7:0];
      sd    <= phase_sum[8];
    end

endmodule
