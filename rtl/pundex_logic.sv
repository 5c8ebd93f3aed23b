module pundex_logic #(
  parameter int DefaultKp = 1,       // tracking kp until written; about 1 ps mean on the drawn core
  parameter int DefaultKi = 0,       // tracking ki until written; 1/256 unit a cycle at N = 15, 16
  parameter int AcquireKp = 7,
  parameter int AcquireKi = 6,
  parameter int AcquireBoost = 12,   // one band step of integral units
  // the slew gear's ki over tracking's; 0, off: see pundex_loop_control
  parameter int SlewKi = 0
) (
  input  logic         rst_n,
  input  logic         en,
  input  logic         \ref ,
  input  logic         clk_div,
  input  logic         ck_sd,
  input  logic         dec,
  input  logic         bias_ok,
  input  logic         gate_on,
  input  logic [9:0]   cnt,
  input  logic         pclk,
  input  logic         psel,
  input  logic         penable,
  input  logic         pwrite,
  input  logic [3:0]   paddr,
  input  logic [7:0]   pwdata,
  output logic [7:0]   prdata,
  output logic [5:0]   band,
  output logic [126:0] tcode,
  output logic         sd,
  output logic [2:0]   kp,
  output logic [4:0]   ndiv,
  output logic         win,
  output logic         cal,         // DAC filters bypassed: from en until the band search has ended
  output logic         div_rst_n,
  output logic         bias_en,
  output logic         dco_en,
  output logic         gate_en,
  output logic         lock,
  output logic         lor,
  output logic         cal_fail
);

  // supplies follow en and stay up until the gate has closed
  assign bias_en = en | gate_on;
  assign dco_en  = (en & bias_ok) | gate_on;

  // Codes, divider reset and modulator reset only when en and gate_on are both
  // low; the sequencer and the loop stop on en through their synchronisers.
  logic hold_n;
  logic ref_rst_n;
  logic div_rst_sync_n;
  logic gate_rst_n;
  logic sd_rst_n;

  assign hold_n = rst_n & (en | gate_on);

  pundex_reset_sync ref_release  (.clk(\ref ), .rst_n(hold_n), .run_n(ref_rst_n));
  pundex_reset_sync div_release  (.clk(clk_div), .rst_n(hold_n), .run_n(div_rst_sync_n));
  pundex_reset_sync gate_release (.clk(clk_div), .rst_n(rst_n & en), .run_n(gate_rst_n));
  pundex_reset_sync sd_release   (.clk(ck_sd), .rst_n(hold_n), .run_n(sd_rst_n));

  // registers
  logic       auto_gate;
  logic       band_manual;
  logic [4:0] ratio;
  logic [2:0] kp_setting;
  logic [2:0] ki_setting;
  logic [5:0] band_override;
  logic       cal_done;
  logic       cal_failed;
  logic       locked;
  logic       lost;
  logic       slow;
  logic       int_rail;
  logic [14:0] word;

  pundex_regs #(.DefaultKp(DefaultKp), .DefaultKi(DefaultKi)) regs (
    .pclk, .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata,
    .en, .lock(locked), .lor(lost), .cal_fail(cal_failed), .cal_done, .int_rail,
    .band, .integral(word[14:7]),
    .auto_gate, .band_manual, .ndiv(ratio), .kp(kp_setting), .ki(ki_setting), .band_override
  );

  // reference domain: sequence and band search
  logic       search;
  logic       band_load;
  logic [5:0] band_value;
  logic       band_done;
  logic       band_fail;
  logic       force_low;
  logic       force_high;
  logic       sdm_run;
  logic       loop_run;
  logic       window;
  logic       calibrating;

  // settings reach the reference domain static
  logic       manual_setting;
  logic [5:0] override_setting;
  logic [4:0] ratio_setting;

  pundex_sync #(.Width(12)) setting_sync (
    .clk(\ref ), .rst_n(ref_rst_n),
    .d({band_manual, band_override, ratio}),
    .q({manual_setting, override_setting, ratio_setting})
  );

  pundex_seq seq (
    .reference(\ref ), .rst_n(ref_rst_n),
    .en, .bias_ok, .gate_on, .lor(lost), .slow,
    .band_manual(manual_setting), .band_override(override_setting), .target_n(ratio_setting),
    .band_done, .band_fail,
    .search, .band_load, .band_value,
    .div_rst_n, .ndiv, .sdm_run, .loop_run, .calibrating,
    .cal_fail(cal_failed), .cal_done
  );

  pundex_band band_search (
    .reference(\ref ), .rst_n(ref_rst_n),
    .search, .load(band_load), .load_band(band_value), .target_n(ratio_setting), .cnt,
    .band, .win(window), .force_low, .force_high, .done(band_done), .fail(band_fail)
  );

  // watchdog on ck_sd
  logic       armed;
  logic       lost_div;

  pundex_sync enable_sync (.clk(ck_sd), .rst_n(sd_rst_n), .d(en), .q(armed));

  pundex_lor watchdog (
    .reference(\ref ), .ref_rst_n,
    .ck_sd, .rst_n(sd_rst_n), .armed, .lor(lost), .slow
  );

  // clk_div domain: loop control, integral and lock
  logic       freeze;
  logic       preset_load;
  logic [2:0] ki;
  logic [1:0] fine;
  logic [6:0] boost;
  logic       lock_enable;
  logic       gate_open;
  logic       word_toggle;

  pundex_sync lor_sync (.clk(clk_div), .rst_n(div_rst_sync_n), .d(lost), .q(lost_div));

  pundex_loop_control #(
    .AcquireKp(AcquireKp), .AcquireKi(AcquireKi), .AcquireBoost(AcquireBoost), .SlewKi(SlewKi)
  ) control (
    .clk_div, .rst_n(div_rst_sync_n), .gate_rst_n,
    .loop_run, .dec,
    .kp_track(kp_setting), .ki_track(ki_setting), .ratio, .auto_gate,
    .lor(lost_div), .lock(locked),
    .freeze, .preset_load, .ki, .fine, .boost, .kp, .lock_enable, .gate_open, .slewing()
  );

  pundex_integ integ (
    .clk_div, .rst_n(hold_n), .dec, .ki, .fine, .freeze,
    .preset(15'h4000), .preset_load, .boost,
    .word, .int_rail, .word_toggle
  );

  pundex_lockdet lock_detect (
    .clk_div, .rst_n(div_rst_sync_n), .enable(lock_enable),
    .dec, .int_rail, .lor(lost_div), .lock(locked)
  );

  // ck_sd domain: modulator and thermometer code, mid-code until the loop runs
  logic [126:0] thermometer;
  logic         carry;

  pundex_sdm sdm (
    .ck_sd, .rst_n(hold_n & sdm_run), .word, .word_toggle, .tcode(thermometer), .sd(carry)
  );

  // the band search judges band 0 at integral 0 and band 63 at integral full
  assign tcode = force_high ? {127{1'b1}} : force_low ? 127'd0 : thermometer;
  assign sd    = force_high | (!force_low & carry);

  // status and the gate drop at once with en
  assign win      = window & en;
  assign cal      = calibrating & en;
  assign gate_en  = gate_open & en;
  assign lock     = locked & !lost & en;
  assign lor      = lost & en;
  assign cal_fail = cal_failed & en;

endmodule
