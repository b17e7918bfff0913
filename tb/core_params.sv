// Behavioural analog core for the logic bench: tt figures until the fitted model replaces them.
`timescale 1ns/1fs
package core_params;

  // OSCILLATOR (cells/vco.sp, measured with benches/vco.py at tt, 27 C; doc/plots/vco_tuning_tt.png)
  localparam real F_ANCHOR_HZ  = 8.0e9;    // code 6 at vctrl 0.43 V
  localparam int  CODE_ANCHOR  = 6;
  localparam real V_ANCHOR     = 0.43;
  localparam real STEP_FIRST_HZ = 93.0e6;  // code 0 to 1
  localparam real STEP_LAST_HZ  = 63.0e6;  // code 14 to 15, linear in between
  localparam real KVCO_ANCHOR  = 205.0e6;  // Hz/V at 8.0 GHz; scaled with f cubed (architecture, Loop)

  // BIAS AND WINDOW (cells/bias.sp and cells/vwin.sp at tt, 27 C)
  localparam real VSET = 0.598;
  localparam real VLO  = 0.289;
  localparam real VHI  = 0.907;
  localparam real HYSTERESIS = 0.009;

  // DIVIDERS (top/fbdiv.sp: release to the first fb edge at tt, 8 GHz)
  localparam real DIVIDER_LATENCY_NS = 2.811;

  // LOOP: estimates, no bench measures them yet
  localparam real LOOP_TAU_NS   = 250.0;   // closed-loop settling about 1.3 us (doc/notes/loop-swaps.md)
  localparam real PRESET_TAU_NS = 50.0;
  localparam real SLEW_V_PER_NS = 0.003;   // 200 uA into C1 + C2 (66 pF), one PFD input missing
  localparam real RAIL_LOW  = 0.05;
  localparam real RAIL_HIGH = 1.15;

  function automatic real step_hz(input int code);  // from code to code + 1
    return STEP_FIRST_HZ + (STEP_LAST_HZ - STEP_FIRST_HZ) * code / 14.0;
  endfunction

  function automatic real f_anchor_hz(input int code);  // at V_ANCHOR
    real f;
    f = F_ANCHOR_HZ;
    for (int c = code; c < CODE_ANCHOR; c++) f += step_hz(c);
    for (int c = CODE_ANCHOR; c < code; c++) f -= step_hz(c);
    return f;
  endfunction

  function automatic real kvco(input int code);
    real ratio;
    ratio = f_anchor_hz(code) / F_ANCHOR_HZ;
    return KVCO_ANCHOR * ratio * ratio * ratio;
  endfunction

  function automatic real f_vco_hz(input int code, input real vctrl, input real drift_hz);
    return f_anchor_hz(code) + kvco(code) * (vctrl - V_ANCHOR) + drift_hz;
  endfunction

  function automatic real v_lock(input int code, input real target_hz, input real drift_hz);
    return V_ANCHOR + (target_hz - drift_hz - f_anchor_hz(code)) / kvco(code);
  endfunction

endpackage
