module pundex_seq #(
  // the search's first count waits this long after bias_ok: cal shorts the DAC filters' resistors, but
  // the gates still slew on their feeds into the filter capacitors (30 pF on 30 uA in dac_band) and come
  // within 0.1 band step 1.9 to 3.2 us after bias_ok (startup bench); 100 cycles meets that at every corner
  parameter int BiasCycles = 100,
  parameter int AlignCycles = 4,
  // After the reference returns, lor needs eight count changes to clear. At
  // the /16 search clk_div may be 20 MHz, so that takes up to about 30
  // reference cycles; lor held longer than this means a reference too slow.
  parameter int LostCycles = 48,
  parameter int Restarts = 3
) (
  input  logic       reference,
  input  logic       rst_n,
  input  logic       en,
  input  logic       bias_ok,
  input  logic       gate_on,
  input  logic       lor,
  input  logic       slow,
  input  logic       band_manual,
  input  logic [5:0] band_override,
  input  logic [4:0] target_n,
  input  logic       band_done,
  input  logic       band_fail,
  output logic       search,
  output logic       band_load,
  output logic [5:0] band_value,
  output logic       div_rst_n,
  output logic [4:0] ndiv,
  output logic       sdm_run,
  output logic       loop_run,
  output logic       calibrating, // from en until the search has ended: DAC filters bypassed
  output logic       cal_fail,
  output logic       cal_done
);

  typedef enum logic [2:0] {
    Off, Gate, Bias, Search, Lost, Align, Run, Fail
  } state_t;

  state_t     state;
  logic [9:0] timer;
  logic [1:0] restarts;
  logic       enabled;
  logic       biased;
  logic       gate_open;
  logic       lost;
  logic       too_slow;

  pundex_sync #(.Width(5)) input_sync (
    .clk(reference), .rst_n,
    .d({en, bias_ok, gate_on, lor, slow}),
    .q({enabled, biased, gate_open, lost, too_slow})
  );

  // calibrating is high out of reset and whenever en is low, so cal follows en
  // at once; it falls as the search ends (or fails), before the loop starts.
  // en falling stops the sequence but leaves the codes, the divider and the
  // modulator as they are: the gate may still be closing on this clock
  always_ff @(posedge reference or negedge rst_n)
    if (!rst_n) begin
      state       <= Off;
      timer       <= 10'd0;
      restarts    <= 2'd0;
      search      <= 1'b0;
      band_load   <= 1'b0;
      band_value  <= 6'd32;
      div_rst_n   <= 1'b0;
      ndiv        <= 5'd16;
      sdm_run     <= 1'b0;
      loop_run    <= 1'b0;
      calibrating <= 1'b1;
      cal_fail    <= 1'b0;
      cal_done    <= 1'b0;
    end else begin
      timer     <= timer + 10'd1;
      band_load <= 1'b0;

      if (!enabled) begin
        state       <= Off;
        restarts    <= 2'd0;
        search      <= 1'b0;
        loop_run    <= 1'b0;
        calibrating <= 1'b1;
        cal_fail    <= 1'b0;
        cal_done    <= 1'b0;
      end else begin
        case (state)
          Off:
            state <= Gate;

          // codes start over once the gate of the last run has closed
          Gate:
            if (!gate_open) begin
              state      <= Bias;
              timer      <= 10'd0;
              div_rst_n  <= 1'b0;
              ndiv       <= 5'd16;
              sdm_run    <= 1'b0;
              band_load  <= 1'b1;
              band_value <= 6'd32;
            end

          Bias:
            if (!biased) begin
              timer <= 10'd0;
            end else if (timer == 10'(BiasCycles - 1)) begin
              timer <= 10'd0;
              if (band_manual) begin
                state       <= Align;
                band_load   <= 1'b1;
                band_value  <= band_override;
                calibrating <= 1'b0;
              end else begin
                state     <= Search;
                div_rst_n <= 1'b1;
                search    <= 1'b1;
              end
            end

          // a reference too slow for the window counter fails before it wraps
          Search:
            if (lost) begin
              state  <= Lost;
              timer  <= 10'd0;
              search <= 1'b0;
            end else if (band_fail || too_slow) begin
              state       <= Fail;
              search      <= 1'b0;
              calibrating <= 1'b0;
            end else if (band_done) begin
              state       <= Align;
              timer       <= 10'd0;
              search      <= 1'b0;
              div_rst_n   <= 1'b0;
              calibrating <= 1'b0;
            end

          // lor before the band is chosen: search again once the reference is
          // back, but fail if edges keep arriving with lor still high
          Lost:
            if (!lost) begin
              if (restarts == 2'(Restarts)) begin
                state       <= Fail;
                calibrating <= 1'b0;
              end else begin
                state    <= Search;
                restarts <= restarts + 2'd1;
                search   <= 1'b1;
              end
            end else if (timer == 10'(LostCycles - 1)) begin
              state       <= Fail;
              calibrating <= 1'b0;
            end

          // restart the divider on a reference edge at the target ratio
          Align: begin
            cal_done  <= 1'b1;
            div_rst_n <= 1'b0;
            ndiv      <= target_n;
            if (timer == 10'(AlignCycles - 1)) begin
              state     <= Run;
              div_rst_n <= 1'b1;
              sdm_run   <= 1'b1;
              loop_run  <= 1'b1;
            end
          end

          // acquisition, tracking and lor from here on are the clk_div side's
          Run: ;

          Fail:
            cal_fail <= 1'b1;

          default:
            state <= Off;
        endcase
      end
    end

endmodule
