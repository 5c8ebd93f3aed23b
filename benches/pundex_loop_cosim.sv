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

  // plusargs in the model's sim_args; track_cycles 0 keeps ki
  initial begin
    void'($value$plusargs("preset=%h", preset_value));
    void'($value$plusargs("preset_load=%d", load_at_release));
    void'($value$plusargs("ki=%d", ki_start));
    ki_track = ki_start;
    void'($value$plusargs("freeze_cycles=%d", freeze_cycles));
    void'($value$plusargs("ki_track=%d", ki_track));
    void'($value$plusargs("track_cycles=%d", track_cycles));
    $display("pundex_loop_cosim: preset %h load %0d ki %0d freeze %0d ki_track %0d after %0d",
             preset_value[14:0], load_at_release, ki_start, freeze_cycles, ki_track, track_cycles);
  end

  // clk_div cycles since release: two in the integrator's reset flops, two of load
  int unsigned since_release;
  always_ff @(posedge clk_div or negedge rst_n)
    if (!rst_n) since_release <= 0;
    else if (since_release != 32'hffff_ffff) since_release <= since_release + 1;

  logic        preset_load;
  logic        freeze;
  logic [2:0]  ki;
  assign preset_load = load_at_release != 0 && since_release >= 2 && since_release < 4;
  assign freeze      = since_release < 4 + freeze_cycles;
  assign ki          = (track_cycles != 0 && since_release >= 4 + track_cycles) ? 3'(ki_track) : 3'(ki_start);

  logic [14:0]  word;
  logic         int_rail;
  logic         word_toggle;
  logic [126:0] tcode;
  logic         sd;

  pundex_integ integ (
    .clk_div, .rst_n, .dec, .ki, .freeze,
    .preset(preset_value[14:0]), .preset_load,
    .word, .int_rail, .word_toggle
  );

  pundex_sdm sdm (
    .ck_sd, .rst_n, .word, .word_toggle, .tcode, .sd
  );

  logic [127:0] nodes;
  always_comb begin
    for (int i = 0; i < 127; i++) nodes[127 - i] = tcode[i];
    nodes[0] = sd;
  end
  assign {code0, code1, code2, code3} = nodes;

endmodule
