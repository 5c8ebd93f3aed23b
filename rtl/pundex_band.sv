module pundex_band #(
  parameter int SettleCycles = 8,
  parameter int WindowCycles = 64,
  // cnt settles two ck_sd periods and its ripple after win falls, and then
  // crosses two flops: six reference cycles cover a DCO down to 200 MHz
  parameter int ReadCycles = 6,
  // a trial band is kept while its count reads at most the target plus this. A
  // count reads its true value rounded up or down by the window's phase against
  // ck_sd, so the band kept lies less than SearchOffset + 1 counts above 16 N and
  // the one above it was more than SearchOffset counts above: with a band step of
  // 2.4 to 5.2 counts (the corners at N = 8 and 16), 1 centres that window on the
  // target, within about 0.85 of a band step either way (10 integral units at ss,
  // N = 16, five units a count); 2 would keep bands up to 1.2 steps above it.
  parameter int SearchOffset = 1
) (
  input  logic       reference,
  input  logic       rst_n,
  input  logic       search,      // rising: search from band 32; low: stop
  input  logic       load,
  input  logic [5:0] load_band,
  input  logic [4:0] target_n,
  input  logic [9:0] cnt,
  output logic [5:0] band,
  output logic       win,
  output logic       force_low,
  output logic       force_high,
  output logic       done,
  output logic       fail
);

  typedef enum logic [1:0] {Idle, Settle, Window, Read} state_t;

  state_t     state;
  logic       search_last;
  logic [6:0] timer;
  logic [5:0] trial_bit;
  logic       judging;
  logic [9:0] count;
  logic [9:0] target;
  logic       keep;
  logic       too_fast;
  logic       too_slow;
  logic [5:0] decided;

  pundex_sync #(.Width(10)) count_sync (.clk(reference), .rst_n, .d(cnt), .q(count));

  // a 64-cycle window of ck_sd = fdco/4 holds 16 N counts at the target
  assign target   = {1'b0, target_n, 4'd0};
  assign keep     = count <= target + 10'(SearchOffset);
  assign too_fast = count > target;
  assign too_slow = count < target;
  assign decided  = keep ? band : band & ~trial_bit;

  always_ff @(posedge reference or negedge rst_n)
    if (!rst_n) begin
      state       <= Idle;
      search_last <= 1'b0;
      timer       <= 7'd0;
      trial_bit   <= 6'd0;
      judging     <= 1'b0;
      band        <= 6'd32;
      win         <= 1'b0;
      force_low   <= 1'b0;
      force_high  <= 1'b0;
      done        <= 1'b0;
      fail        <= 1'b0;
    end else begin
      search_last <= search;
      done        <= 1'b0;
      fail        <= 1'b0;
      timer       <= timer + 7'd1;

      if (!search) begin
        state      <= Idle;
        win        <= 1'b0;
        force_low  <= 1'b0;
        force_high <= 1'b0;
        judging    <= 1'b0;
        if (load) band <= load_band;
      end else if (!search_last) begin
        state     <= Settle;
        timer     <= 7'd0;
        trial_bit <= 6'b100000;
        judging   <= 1'b0;
        band      <= 6'd32;
      end else begin
        case (state)
          Settle:
            if (timer == 7'(SettleCycles - 1)) begin
              state <= Window;
              timer <= 7'd0;
              win   <= 1'b1;
            end
          Window:
            if (timer == 7'(WindowCycles - 1)) begin
              state <= Read;
              timer <= 7'd0;
              win   <= 1'b0;
            end
          Read:
            if (timer == 7'(ReadCycles - 1)) begin
              timer <= 7'd0;
              if (judging) begin
                // band 0 at integral 0, or band 63 at integral full
                state      <= Idle;
                force_low  <= 1'b0;
                force_high <= 1'b0;
                if (force_low ? too_fast : too_slow) fail <= 1'b1;
                else                                 done <= 1'b1;
              end else if (trial_bit != 6'b000001) begin
                state     <= Settle;
                trial_bit <= trial_bit >> 1;
                band      <= decided | (trial_bit >> 1);
              end else begin
                band <= decided;
                if (decided == 6'd0 || decided == 6'd63) begin
                  state      <= Settle;
                  judging    <= 1'b1;
                  force_low  <= decided == 6'd0;
                  force_high <= decided == 6'd63;
                end else begin
                  state <= Idle;
                  done  <= 1'b1;
                end
              end
            end
          default: ;
        endcase
      end
    end

endmodule
