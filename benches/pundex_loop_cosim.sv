`timescale 1ps/1ps
// d_cosim takes the first node as a port's top bit. Icarus' shim carries
// at most 32 bits a port, so the 128 output nodes leave as four ports in a row.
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
    $display("pundex_loop_cosim: preset %h load %0d ki %0d freeze %0d ki_track %0d after %0d",
             preset_value[14:0], load_at_release, ki_start, freeze_cycles, ki_track, track_cycles);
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
  assign ready       = reads == corrections;
  assign preset_load = load_at_release != 0 && since_release >= 2 && ready && loads < 2;
  assign freeze      = load_at_release != 0 ? (loads < 2 || frozen_left != 0) : since_release < 4 + freeze_cycles;
  assign ki          = (track_cycles != 0 && since_release >= 4 + track_cycles) ? 3'(ki_track) : 3'(ki_start);

  always_ff @(posedge clk_div or negedge rst_n)
    if (!rst_n) begin
      loads       <= 0;
      frozen_left <= 0;
    end else if (preset_load) begin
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
    .preset(load_word), .preset_load, .boost(7'd0),
    .word, .int_rail, .word_toggle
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
    if (!handed && loads >= 2 && word == shown_word) begin
      handover_edges <= handover_edges + 1;
      if (handover_edges == 3) handed <= 1'b1;
    end
  end

  logic [127:0] nodes;
  always_comb begin
    for (int i = 0; i < 127; i++) nodes[127 - i] = handed ? tcode[i] : shown_word[14:8] > 7'(i);
    nodes[0] = handed ? sd : shown_sd;
  end
  // a deck whose code lines pass through inverting output cells asks for them inverted
  assign {code0, code1, code2, code3} = invert_codes != 0 ? ~nodes : nodes;

endmodule
