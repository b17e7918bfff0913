// Analog core as the logic sees it: reference and ref/4, oscillator, loop, window and dividers.
`timescale 1ns/1fs
module core_model
  import core_params::*;
(
  input  logic [3:0] band,
  input  logic       en_bias,
  input  logic       en_vco,
  input  logic       en_div,
  input  logic       en_cp,
  input  logic       en_vwin,
  input  logic       preset,
  input  logic       divrst,
  input  logic       fbgate,
  output logic       clk_q,
  output logic       fb,
  output logic       fbh,
  output logic       fbq,
  output logic       lo,
  output logic       hi
);

  real  fref_mhz = 250.0;
  logic ref_on   = 1'b1;
  real  drift_hz = 0.0;
  real  vctrl    = 0.0;
  int   fb_skip  = 0;     // fb pulses still to be left out
  logic skipping = 1'b0;
  real  open_mhz = 0.0;   // loop open when set, vctrl fixed at this reference's lock voltage

  logic ref_clk = 1'b0, ref_half = 1'b0, divrst_q = 1'b1;

  // REFERENCE AND REF/4
  always begin
    if (ref_on) #(500.0 / fref_mhz) ref_clk = ~ref_clk;
    else wait (ref_on);
  end

  initial clk_q = 1'b0;
  always @(posedge ref_clk) ref_half <= ~ref_half;
  always @(posedge ref_half) clk_q <= ~clk_q;

  // RETIME AND FEEDBACK DIVIDER
  logic vco_on, fb_run;
  real  f_hz;

  always @(posedge ref_clk) divrst_q <= divrst;

  assign vco_on = en_bias && en_vco;
  assign fb_run = vco_on && en_div && !divrst_q;

  // fb is the fb stage's qb (top/fbdiv.sp): high while the dividers are in reset, and held
  // while the chain is stopped. After the release it falls half a period before its first rise,
  // which comes DIVIDER_LATENCY_NS after the release.
  always begin
    if (fb_run !== 1'b1) begin
      if (divrst_q) fb = 1'b1;
      @(fb_run or posedge divrst_q);
    end else begin
      f_hz = f_vco_hz(band, vctrl, drift_hz);
      #(DIVIDER_LATENCY_NS - 16.0e9 / f_hz);
      fb = 1'b0;
      #(16.0e9 / f_hz);
      while (fb_run) begin
        f_hz = f_vco_hz(band, vctrl, drift_hz);
        skipping = fb_skip > 0;
        if (skipping) fb_skip--;
        fb = !skipping;
        #(16.0e9 / f_hz);
        fb = 1'b0;
        #(16.0e9 / f_hz);
      end
    end
  end

  // fb/4 behind the logic's count gate
  logic fb_gated;
  assign fb_gated = fb && fbgate;

  always @(posedge fb_gated or posedge divrst_q)
    if (divrst_q) fbh <= 1'b0;
    else          fbh <= ~fbh;

  always @(posedge fbh or posedge divrst_q)
    if (divrst_q) fbq <= 1'b0;
    else          fbq <= ~fbq;

  // LOOP AND WINDOW, 1 ns steps
  real target;

  initial {lo, hi, fbh, fbq} = 4'b0000;

  always #1.0 begin
    if (en_bias && preset) begin
      vctrl = vctrl + (VSET - vctrl) / PRESET_TAU_NS;
    end else if (en_bias && en_cp && open_mhz > 0.0) begin
      vctrl = v_lock(band, 32.0e6 * open_mhz, drift_hz);
    end else if (en_bias && en_cp) begin
      if (ref_on && fb_run && !skipping) begin
        target = v_lock(band, 32.0e6 * fref_mhz, drift_hz);
        if (target < RAIL_LOW)  target = RAIL_LOW;
        if (target > RAIL_HIGH) target = RAIL_HIGH;
        vctrl = vctrl + (target - vctrl) / LOOP_TAU_NS;
      end else if (ref_on) begin
        vctrl = vctrl + SLEW_V_PER_NS;
      end else if (fb_run) begin
        vctrl = vctrl - SLEW_V_PER_NS;
      end
      if (vctrl < RAIL_LOW)  vctrl = RAIL_LOW;
      if (vctrl > RAIL_HIGH) vctrl = RAIL_HIGH;
    end
    if (!(en_bias && en_vwin)) begin
      lo = 1'b0;
      hi = 1'b0;
    end else begin
      if (vctrl < VLO) lo = 1'b1;
      else if (vctrl > VLO + HYSTERESIS) lo = 1'b0;
      if (vctrl > VHI) hi = 1'b1;
      else if (vctrl < VHI - HYSTERESIS) hi = 1'b0;
    end
  end

endmodule
