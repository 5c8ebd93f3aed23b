module pundex_lor #(
  parameter int Margin = 2,       // equal samples past the longest recent gap that raise lor
  parameter int ReturnEdges = 8,  // changes without a stall that clear it
  // A reference period of this many ck_sd cycles or more is too slow: a
  // 64-cycle window of fdco/4 would hold 768 counts and wrap near 1024.
  parameter int SlowGap = 12
) (
  input  logic reference,
  input  logic ref_rst_n,
  input  logic ck_sd,
  input  logic rst_n,
  input  logic armed,
  output logic lor,
  output logic slow
);

  // reference edges, counted in Gray code so one bit moves at a time
  logic [3:0] count;
  logic [3:0] gray;
  logic [3:0] count_next;

  assign count_next = count + 4'd1;

  always_ff @(posedge reference or negedge ref_rst_n)
    if (!ref_rst_n) begin
      count <= 4'd0;
      gray  <= 4'd0;
    end else begin
      count <= count_next;
      gray  <= count_next ^ (count_next >> 1);
    end

  // The watchdog runs on ck_sd, fdco/4, 1.2 to 7 samples a reference period
  // over the DCO's range. clk_div is fdco/16 during the search, down to 17 MHz,
  // where its synchroniser alone would take six reference periods. The stall
  // limit follows the gaps between count changes just seen, so lor comes
  // within about seven ck_sd cycles of the longest normal gap at any ratio.
  // Until two gaps are known it is 18 samples. The first two changes after
  // arming come straight out of the synchroniser and teach nothing.
  logic [3:0] seen;
  logic [3:0] last;
  logic [5:0] still;
  logic [5:0] gap;
  logic [5:0] gap_before;
  logic [5:0] longest;
  logic [6:0] limit;
  logic [3:0] moves;
  logic [1:0] changes;
  logic       known;
  logic       changed;
  logic       stall;

  pundex_sync #(.Width(4)) count_sync (.clk(ck_sd), .rst_n, .d(gray), .q(seen));

  assign changed = seen != last;
  assign longest = gap > gap_before ? gap : gap_before;
  assign limit   = {1'b0, longest} + 7'(Margin);
  assign stall   = {1'b0, still} >= limit;

  always_ff @(posedge ck_sd or negedge rst_n)
    if (!rst_n) begin
      last       <= 4'd0;
      still      <= 6'd0;
      gap        <= 6'd16;
      gap_before <= 6'd16;
      moves      <= 4'd0;
      changes    <= 2'd0;
      known      <= 1'b0;
      lor        <= 1'b0;
      slow       <= 1'b0;
    end else begin
      last <= seen;
      slow <= armed && known && gap >= 6'(SlowGap);
      if (!armed) begin
        still      <= 6'd0;
        gap        <= 6'd16;
        gap_before <= 6'd16;
        moves      <= 4'd0;
        changes    <= 2'd0;
        known      <= 1'b0;
        lor        <= 1'b0;
      end else if (changed) begin
        still <= 6'd0;
        if (changes != 2'd2) changes <= changes + 2'd1;
        // a stall's length is no gap to learn from
        if (!stall && changes == 2'd2) begin
          gap        <= still + 6'd1;
          gap_before <= gap;
          known      <= 1'b1;
        end
        if (lor) begin
          if (moves == 4'(ReturnEdges - 1)) begin
            lor   <= 1'b0;
            moves <= 4'd0;
          end else begin
            moves <= moves + 4'd1;
          end
        end
      end else begin
        if (still != 6'd63) still <= still + 6'd1;
        if ({1'b0, still} + 7'd1 == limit) begin
          lor   <= 1'b1;
          moves <= 4'd0;
        end
      end
    end

endmodule
