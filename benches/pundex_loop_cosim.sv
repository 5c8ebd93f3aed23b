`timescale 1ps/1ps
// d_cosim takes the first node as a port's top bit. Icarus' shim carries
// at most 32 bits a port, so the 128 output nodes leave as four ports in a row.
// With gears the loop control's done and kp leave on the places of t123 .. t126
// (STATUS_UNITS), which the settling run's word never reaches: its deck ties
// those units off and reads the four lines, and a word that reaches them is an error.
module pundex_loop_cosim (
  input  logic [3:0]  drive,  // rst_n clk_div ck_sd dec
  output logic [31:0] code0,
  output logic [31:0] code1,
  output logic [31:0] code2,
  output logic [31:0] code3   // t0 .. t126, sd
);

  logic rst_n, clk_div, ck_sd, dec;
  assign {rst_n, clk_div, ck_sd, dec} = drive;

  int unsigned preset_value = 32'h4000;
  int unsigned load_at_release = 1;
  int unsigned ki_start = 3;
  int unsigned freeze_cycles = 0;
  int unsigned ki_track = 3;
  int unsigned track_cycles = 0;
  int unsigned show_preset = 0;
  int unsigned invert_codes = 0;
  int unsigned corrections = 0;
  longint unsigned correct_after = 0;
  longint unsigned correct_again = 0;
  int unsigned gears = 0;
  longint unsigned run_after = 0;
  int unsigned kp_static = 7;
  int unsigned kp_track = 3;
  int unsigned settle_window = 16;
  int unsigned settle_flips = 4;
  int unsigned hold_cycles = 20;
  int unsigned units_low = 0;
  int unsigned units_high = 127;
  int unsigned state_trace = 0;

  // plusargs in the model's sim_args; track_cycles 0 keeps ki
  initial begin
    void'($value$plusargs("preset=%h", preset_value));
    void'($value$plusargs("preset_load=%d", load_at_release));
    void'($value$plusargs("ki=%d", ki_start));
    ki_track = ki_start;
    void'($value$plusargs("freeze_cycles=%d", freeze_cycles));
    void'($value$plusargs("ki_track=%d", ki_track));
    void'($value$plusargs("track_cycles=%d", track_cycles));
    void'($value$plusargs("show_preset=%d", show_preset));
    if ($value$plusargs("correct_after=%d", correct_after)) corrections = 1;
    if (corrections != 0 && $value$plusargs("correct_again=%d", correct_again)) corrections = 2;
    void'($value$plusargs("invert_codes=%d", invert_codes));
    void'($value$plusargs("gears=%d", gears));
    void'($value$plusargs("run_after=%d", run_after));
    void'($value$plusargs("kp=%d", kp_static));
    void'($value$plusargs("kp_track=%d", kp_track));
    void'($value$plusargs("settle_window=%d", settle_window));
    void'($value$plusargs("settle_flips=%d", settle_flips));
    void'($value$plusargs("hold_cycles=%d", hold_cycles));
    void'($value$plusargs("units_low=%d", units_low));
    void'($value$plusargs("units_high=%d", units_high));
    void'($value$plusargs("state_trace=%d", state_trace));
    if (settle_window == 0 || settle_window > 32 || settle_flips > settle_window)
      $display("pundex_loop_cosim: error: settle_window %0d and settle_flips %0d", settle_window, settle_flips);
    $display("pundex_loop_cosim: preset %h load %0d ki %0d freeze %0d ki_track %0d after %0d",
             preset_value[14:0], load_at_release, ki_start, freeze_cycles, ki_track, track_cycles);
    if (gears != 0)
      $display("pundex_loop_cosim: gears from %0d ps, tracking kp %0d ki %0d, settled at %0d flips in %0d cycles, then %0d cycles",
               run_after, kp_track, ki_track, settle_flips, settle_window, hold_cycles);
  end

  // clk_div cycles since release: two in the integrator's reset flops, two of load
  int unsigned since_release;
  always_ff @(posedge clk_div or negedge rst_n)
    if (!rst_n) since_release <= 0;
    else if (since_release != 32'hffff_ffff) since_release <= since_release + 1;

  // a bench that corrects the word loads it once the correction is read
  logic [14:0] load_word;
  int unsigned reads;
  logic        ready;
  int unsigned loads;
  int unsigned frozen_left;
  logic        preset_load;
  logic        freeze;
  logic [2:0]  ki;
  logic        bench_load;
  logic        bench_freeze;
  logic [2:0]  bench_ki;
  assign ready        = reads == corrections;
  assign bench_load   = load_at_release != 0 && since_release >= 2 && ready && loads < 2;
  assign bench_freeze = load_at_release != 0 ? (loads < 2 || frozen_left != 0) : since_release < 4 + freeze_cycles;
  assign bench_ki     = (track_cycles != 0 && since_release >= 4 + track_cycles) ? 3'(ki_track) : 3'(ki_start);

  // with gears the logic's loop control runs the integrator from run_after (ps) on:
  // preset, acquisition gears (boost halving, kp and ki by gear), then tracking
  logic        loop_run;
  logic        control_freeze;
  logic        control_load;
  logic [2:0]  control_ki;
  logic [6:0]  control_boost;
  logic [2:0]  control_kp;
  logic        lock_enable;
  logic        gate_open;
  logic [6:0]  boost;
  logic [2:0]  kp;
  initial loop_run = 1'b0;
  always @(posedge clk_div) if (gears != 0 && $time >= run_after) loop_run <= 1'b1;

  // the last acquisition gear holds kp's acquisition step until lock, so the logic's own
  // lock detector runs here as in pundex_logic, on the integrator's rail (below)
  logic locked;

  pundex_loop_control control (
    .clk_div, .rst_n, .gate_rst_n(rst_n), .loop_run, .dec,
    .kp_track(3'(kp_track)), .ki_track(3'(ki_track)), .ratio(5'd16), .auto_gate(1'b0),
    .lor(1'b0), .lock(locked),
    .freeze(control_freeze), .preset_load(control_load), .ki(control_ki), .boost(control_boost),
    .kp(control_kp), .lock_enable, .gate_open
  );

  assign preset_load = gears != 0 ? control_load : bench_load;
  assign freeze      = gears != 0 ? control_freeze : bench_freeze;
  assign ki          = gears != 0 ? control_ki : bench_ki;
  assign boost       = gears != 0 ? control_boost : 7'd0;
  // before its first reset edge the control's kp is unknown: the lines rest at kp 0
  assign kp          = gears == 0 ? 3'(kp_static) : $isunknown(control_kp) ? 3'd0 : control_kp;

  logic preset_seen;
  initial preset_seen = 1'b0;
  always @(posedge clk_div) if (gears != 0 && control_load) preset_seen <= 1'b1;

  // each gear and the start of tracking, as the logic runs them
  logic       acquired;
  logic [2:0] gear_seen;
  initial begin
    acquired  = 1'b0;
    gear_seen = 3'd7;
  end
  always @(posedge clk_div) begin
    if (control.acquiring && control.gear != gear_seen) begin
      gear_seen <= control.gear;
      $display("pundex_loop_cosim: gear %0d kp %0d ki %0d boost %0d at %0d", control.gear, control.AcquireKp,
               control_ki, control_boost, $time);
    end
    if (control.acquiring) acquired <= 1'b1;
  end

  // settling criterion in tracking: the decision, as the integrator takes it, has flipped
  // settle_flips times within the last settle_window cycles; done hold_cycles later
  logic        tracking;
  logic        decided_last;
  logic [31:0] flip_history;
  logic        settled;
  int unsigned flips_seen;
  int unsigned after_settled;
  logic        done;
  assign tracking = acquired && !control.acquiring;
  initial begin
    decided_last  = 1'b0;
    flip_history  = '0;
    settled       = 1'b0;
    after_settled = 0;
    done          = 1'b0;
  end
  always_comb begin
    flips_seen = 0;
    for (int i = 0; i < 32; i++) if (i < settle_window && flip_history[i]) flips_seen++;
  end
  // a bench process, with its messages
  always @(posedge clk_div or negedge rst_n)
    if (!rst_n) begin
      decided_last  <= 1'b0;
      flip_history  <= '0;
      settled       <= 1'b0;
      after_settled <= 0;
      done          <= 1'b0;
    end else begin
      decided_last <= integ.dec_sync[1];
      if (!tracking) begin
        flip_history <= '0;
      end else if (!settled) begin
        flip_history <= {flip_history[30:0], integ.dec_sync[1] != decided_last};
        if (flips_seen >= settle_flips) begin
          settled <= 1'b1;
          $display("pundex_loop_cosim: settled at %0d", $time);
        end
      end else if (!done) begin
        after_settled <= after_settled + 1;
        if (after_settled + 1 >= hold_cycles) begin
          done <= 1'b1;
          $display("pundex_loop_cosim: done at %0d", $time);
        end
      end
    end
  // with gears, each clk_div edge's integral (7.8, the accumulator less its two guard bits), word
  // sent on, decision taken, ki, boost and kp go to logic_trace.txt in the run folder
  int trace_file;
  initial trace_file = 0;
  always @(posedge clk_div)
    if (gears != 0 && loop_run) begin
      if (trace_file == 0) begin
        trace_file = $fopen("logic_trace.txt", "w");
        $fdisplay(trace_file, "time_ps acc word up ki boost kp");
      end
      $fdisplay(trace_file, "%0d %0d %0d %0d %0d %0d %0d", $time, integ.acc[16:2], integ.word, integ.dec_sync[1], ki, boost, kp);
    end

  logic lock_seen;
  initial lock_seen = 1'b0;
  always @(posedge clk_div)
    if (gears != 0 && locked === 1'b1 && !lock_seen) begin
      lock_seen <= 1'b1;
      $display("pundex_loop_cosim: lock at %0d", $time);
    end

  logic tracking_seen;
  initial tracking_seen = 1'b0;
  always @(posedge clk_div)
    if (tracking && !tracking_seen) begin
      tracking_seen <= 1'b1;
      $display("pundex_loop_cosim: tracking kp %0d ki %0d word %h at %0d", kp_track, ki_track, integ.acc[16:2],
               $time);
    end

  always_ff @(posedge clk_div or negedge rst_n)
    if (!rst_n) begin
      loads       <= 0;
      frozen_left <= 0;
    end else if (bench_load) begin
      loads       <= loads + 1;
      frozen_left <= freeze_cycles;
    end else if (frozen_left != 0) begin
      frozen_left <= frozen_left - 1;
    end

  logic [14:0]  word;
  logic         int_rail;
  logic         word_toggle;
  logic [126:0] tcode;
  logic         sd;

  pundex_integ integ (
    .clk_div, .rst_n, .dec, .ki, .freeze,
    .preset(load_word), .preset_load, .boost,
    .word, .int_rail, .word_toggle
  );

  pundex_lockdet lock_detect (
    .clk_div, .rst_n, .enable(lock_enable), .dec, .int_rail, .lor(1'b0), .lock(locked)
  );

  pundex_sdm sdm (
    .ck_sd, .rst_n, .word, .word_toggle, .tcode, .sd
  );

  // preset shown from time 0
  // The integrator loads the preset only two clk_div cycles after the release, so
  // with show_preset the code lines carry the bench's word, through a first-order
  // modulator of its own on ck_sd, until the modulator below has taken the loaded
  // word. With correct_after (ps) set, and correct_again after it, the word is
  // replaced by one read from the file "correction" at the first ck_sd edge after
  // each time, and the integrator loads it after the last; the deck's .control
  // writes the file at a stop. A plusarg's value must not be a name, because the
  // deck parser would take it for a parameter.
  logic [14:0] shown_word;
  logic [7:0]  shown_phase;
  logic        shown_sd;
  logic        handed;
  int unsigned handover_edges;
  int          file;
  int          read_word;
  initial begin
    shown_word     = preset_value[14:0];
    shown_phase    = 8'd0;
    shown_sd       = 1'b0;
    reads          = 0;
    handed         = show_preset == 0;
    handover_edges = 0;
  end
  assign load_word = shown_word;

  always @(posedge ck_sd) begin
    {shown_sd, shown_phase} <= {1'b0, shown_phase} + {1'b0, shown_word[7:0]};
    if (reads < corrections && $time >= (reads == 0 ? correct_after : correct_again)) begin
      file = $fopen("correction", "r");
      if (file == 0 || $fscanf(file, "%d", read_word) != 1 || read_word < 0 || read_word > 32767)
        $display("pundex_loop_cosim: error: no correction read");
      else begin
        shown_word <= 15'(read_word);
        $display("pundex_loop_cosim: corrected word %h at %0t", 15'(read_word), $time);
      end
      if (file != 0) $fclose(file);
      reads <= reads + 1;
    end
    if (!handed && gears == 0 && loads >= 2 && word == shown_word) begin
      handover_edges <= handover_edges + 1;
      if (handover_edges == 3) handed <= 1'b1;
    end
    // with gears the first word after the control's preset may carry a boost:
    // the modulator below takes over as it captures that word
    if (!handed && gears != 0 && preset_seen && sdm.capture) handed <= 1'b1;
  end

  // with state_trace, the integrator's and the modulator's state before each ck_sd (clock 0) and
  // clk_div (clock 1) edge goes to state_trace.txt in the run folder: what a model started at that
  // instant needs (acc as 7.8 with its guard bits below, the synchronisers' bits newest first).
  // Edges while rst_n is low are left out: ck_sd runs through the reset, and before the first edge
  // has applied it the registers are still unknown
  int state_file;
  initial state_file = 0;
  task automatic trace_state(input int clock);
    if (state_file == 0) begin
      state_file = $fopen("state_trace.txt", "w");
      $fdisplay(state_file, "time_ps clock handed freeze acc guard word toggle hold dec0 dec1 rail tsync0 tsync1 tsync2 units fraction phase sd");
    end
    $fdisplay(state_file, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", $time, clock,
              handed, freeze, integ.acc[16:2], integ.acc[1:0], integ.word, integ.word_toggle, integ.hold,
              integ.dec_sync[0], integ.dec_sync[1], integ.int_rail, sdm.toggle_sync[0], sdm.toggle_sync[1],
              sdm.toggle_sync[2], $countones(sdm.tcode), sdm.fraction, sdm.phase, sdm.sd);
  endtask
  always @(posedge ck_sd) if (state_trace != 0 && rst_n) trace_state(0);
  always @(posedge clk_div) if (state_trace != 0 && rst_n) trace_state(1);

  logic [127:0] nodes;
  always_comb begin
    for (int i = 0; i < 127; i++) nodes[127 - i] = handed ? tcode[i] : shown_word[14:8] > 7'(i);
    nodes[0] = handed ? sd : shown_sd;
  end
  // a deck whose code lines pass through inverting output cells asks for them inverted
  localparam int StatusUnits = 123;
  logic [127:0] lines;
  always_comb begin
    lines = nodes;
    if (gears != 0) lines[4:1] = {done, kp};   // t123 .. t126
  end
  assign {code0, code1, code2, code3} = invert_codes != 0 ? ~lines : lines;
  // a deck that merges the units which its word never moves (units_low .. units_high - 1 switch)
  // relies on every line below units_low staying high and every one from units_high staying low
  logic window_left;
  initial window_left = 1'b0;
  int outside;
  always @(posedge ck_sd)
    if (!window_left) begin
      outside = -1;
      for (int i = 126; i >= 0; i--)
        if ((i < units_low && nodes[127 - i] !== 1'b1) || (i >= units_high && nodes[127 - i] !== 1'b0)) outside = i;
      if (outside >= 0) begin
        window_left <= 1'b1;
        $display("pundex_loop_cosim: error: unit %0d left the deck's window %0d to %0d at %0d", outside, units_low,
                 units_high, $time);
      end
    end
  always @(posedge ck_sd)
    if (gears != 0 && (nodes[127 - StatusUnits] === 1'b1 || word[14:8] >= 7'(StatusUnits)))
      $display("pundex_loop_cosim: error: the word reaches unit %0d, which carries the status lines", StatusUnits);

endmodule
