// The logic of fumarole-clock: it drives the analog core's controls from clk_q.
`timescale 1ns/1ps
module fumarole_logic (
  // IP pins
  input  logic rst_n,
  input  logic stby,
  input  logic sclk,
  input  logic sdi,
  input  logic sload,
  output logic lock,
  output logic recal,
  output logic cal_fail,
  output logic word_error,
  // from the analog core
  input  logic clk_q,
  input  logic fb,
  input  logic fbh,
  input  logic fbq,
  input  logic lo,
  input  logic hi,
  // to the analog core
  output logic b0, b1, b2, b3,
  output logic sel2, sel3, sel6,
  output logic trim0, trim1, trim2,
  output logic en_bias,
  output logic en_vco,
  output logic en_div,
  output logic en_div3,
  output logic en_div6,
  output logic en_out,
  output logic en_cp,
  output logic en_vwin,
  output logic en_mon,
  output logic preset,
  output logic divrst,
  output logic fbgate
);

  logic gclk, rst_sync_n, stby_req, sleep_ready;

  // STANDBY CONTROLLER (ungated)
  logic_standby standby (
    .clk_q, .rst_n, .stby, .sleep_ready, .rst_sync_n, .stby_req, .gclk
  );

  // SHIFT CHAIN
  logic [3:0] band_override;
  logic [2:0] icp_trim, out_select, loss_tolerance;
  logic [1:0] window_scale, lock_tolerance;
  logic       override_on, out_on, monitor_on, hop_ok, word_applied;

  logic_shift shift (
    .gclk, .rst_n, .rst_sync_n, .sclk, .sdi, .sload,
    .band_override, .override_on, .icp_trim, .out_select, .out_on, .monitor_on, .hop_ok,
    .window_scale, .lock_tolerance, .loss_tolerance, .word_applied, .word_error
  );

  // COUNT AND WATCHDOG
  logic               count_start, count_done;
  logic [9:0]         count_cycles;
  logic signed [13:0] difference;
  logic               watchdog_fired, reference_lost;

  logic_count count (
    .gclk, .rst_n, .rst_sync_n, .fb, .fbh, .fbq,
    .start(count_start), .cycles(count_cycles), .fbgate, .done(count_done), .difference
  );

  logic_watchdog watchdog (
    .clk_q, .gclk, .rst_n, .rst_sync_n, .fbq, .fired(watchdog_fired), .event_seen(reference_lost)
  );

  // SEQUENCER
  logic [3:0] band;
  logic       seq_bias, seq_vco, seq_div, seq_cp, seq_vwin, seq_path, seq_preset, seq_divrst;
  logic       seq_lock;

  logic_sequencer sequencer (
    .gclk, .rst_sync_n, .stby_req, .lo, .hi, .reference_lost,
    .band_override, .override_on, .hop_ok, .window_scale, .lock_tolerance, .loss_tolerance,
    .word_applied,
    .count_start, .count_cycles, .count_done, .difference,
    .band, .en_bias(seq_bias), .en_vco(seq_vco), .en_div(seq_div), .en_cp(seq_cp),
    .en_vwin(seq_vwin), .en_path(seq_path), .preset(seq_preset), .divrst(seq_divrst),
    .lock(seq_lock), .recal, .cal_fail, .sleep_ready
  );

  // OUTPUTS
  // rst_n, and stby while the reference is missing, turn the core off at once. stby alone
  // holds the pump at once unless recal asks for the step and relock before standby.
  logic off_now, hold_now;

  assign off_now  = !rst_n || (stby && watchdog_fired);
  assign hold_now = off_now || watchdog_fired || (stby && !recal);

  assign {b3, b2, b1, b0}       = band;
  assign {sel6, sel3, sel2}     = out_select;
  assign {trim2, trim1, trim0}  = icp_trim;

  assign en_bias = seq_bias && !off_now;
  assign en_vco  = seq_vco  && !off_now;
  assign en_div  = seq_div  && !off_now;
  assign en_vwin = seq_vwin && !off_now;
  assign en_out  = seq_path && out_on && !off_now;
  assign en_div3 = seq_path && (sel3 || sel6) && !off_now;
  assign en_div6 = seq_path && sel6 && !off_now;
  assign en_mon  = seq_path && monitor_on && !off_now;
  assign en_cp   = seq_cp && !hold_now;
  assign preset  = seq_preset && !off_now;
  assign divrst  = seq_divrst || off_now;
  // The sequencer drops lock on the gclk edge after reference_lost rises, and the watchdog's flag
  // falls only after that rise, so the two masks overlap and lock does not glitch on a restart.
  assign lock    = seq_lock && !watchdog_fired && !reference_lost && rst_n;

endmodule
