// Self-checking bench of the logic with its loops closed around a behavioural analog core.
module fumarole_tb;
  import core_params::*;

  `include "logic_nets.svh"
  logic [3:0] band;

  assign band = {b3, b2, b1, b0};

  fumarole_logic dut (.*);

  core_model core (
    .band, .en_bias, .en_vco, .en_div, .en_cp, .en_vwin, .preset, .divrst, .fbgate,
    .clk_q, .fb, .fbh, .fbq, .lo, .hi
  );

  // CHECKS
  int failures = 0;

  task automatic check(input bit ok, input string what);
    if (ok) $display("  pass  %s", what);
    else begin
      failures++;
      $display("  FAIL  %s", what);
    end
  endtask

  // MONITORS
  int   band_changes = 0, lock_drops = 0, preset_rises = 0, gclk_edges = 0;
  realtime t_cp_fall, t_cp_rise, t_divrst_rise, t_divrst_fall, t_vco_fall, t_vco_rise;
  realtime t_bias_fall, t_bias_rise, t_out_fall, t_vwin_fall, t_div3_fall, t_clkq_rise;
  realtime t_hi_rise, t_preset_fall, t_ref_rise;
  int      close_changes = 0;

  always @(band)            band_changes++;
  always @(negedge lock)    lock_drops++;

  // No lock pulse shorter than a microsecond, anywhere in the run, but for the drops that the
  // bench forces at once by rst_n or by stopping the reference.
  realtime t_lock_rise;
  int      short_locks = 0;

  always @(posedge lock) t_lock_rise = $realtime;
  always @(negedge lock)
    if ($realtime - t_lock_rise < 1000.0 && rst_n && core.ref_on) begin
      short_locks++;
      $display("  lock pulse of %0.1f ns at %0.3f us", $realtime - t_lock_rise, $realtime / 1000.0);
    end

  // fbgate moves only while fb is low, but for its set in reset (rst_sync_n low).
  int gate_moves = 0, gate_moves_fb_high = 0;

  always @(fbgate)
    if (dut.rst_sync_n === 1'b1) begin
      gate_moves++;
      if (fb !== 1'b0) begin
        gate_moves_fb_high++;
        $display("  fbgate moved to %b with fb %b at %0.3f us", fbgate, fb, $realtime / 1000.0);
      end
    end

  always @(posedge preset)  preset_rises++;
  always @(posedge dut.gclk) gclk_edges++;
  always @(negedge en_cp)   t_cp_fall = $realtime;
  always @(posedge en_cp)   t_cp_rise = $realtime;
  always @(posedge divrst)  t_divrst_rise = $realtime;
  always @(negedge divrst)  t_divrst_fall = $realtime;
  always @(negedge en_vco)  t_vco_fall = $realtime;
  always @(posedge en_vco)  t_vco_rise = $realtime;
  always @(negedge en_bias) t_bias_fall = $realtime;
  always @(posedge en_bias) t_bias_rise = $realtime;
  always @(negedge en_out)  t_out_fall = $realtime;
  always @(negedge en_vwin) t_vwin_fall = $realtime;
  always @(negedge en_div3) t_div3_fall = $realtime;
  always @(posedge clk_q)   t_clkq_rise = $realtime;
  always @(posedge hi)      t_hi_rise = $realtime;
  always @(negedge preset) begin
    t_preset_fall = $realtime;
    close_changes = band_changes;
  end
  always @(posedge core.ref_clk) t_ref_rise = $realtime;

  // Count windows: their lengths, and the settling since the last band change of the search.
  // fbgate stays high between windows too, so a window is the last stretch of fbgate high
  // that ended before the count's done strobe.
  realtime t_band, t_gate_rise, t_open_start, t_open_end;
  real     gate_cycles[$];
  int      short_settles = 0;

  always @(band) t_band = $realtime;
  always @(posedge fbgate) t_gate_rise = $realtime;
  always @(negedge fbgate) begin
    t_open_start = t_gate_rise;
    t_open_end   = $realtime;
  end
  always @(posedge dut.gclk)
    if (dut.count_done) begin
      gate_cycles.push_back((t_open_end - t_open_start) * core.fref_mhz / 4000.0);
      if (preset && t_open_start - t_band < 30.0) short_settles++;
    end

  // BAND EXPECTED FROM THE MODEL
  // The search decides on counts at vset, so a band whose error there is within one count of
  // the 512-count window of the best band's is right too.
  function automatic bit band_right(input int code, input real fref_mhz);
    real target, best, error, v;
    target = 32.0e6 * fref_mhz;
    best = 1.0e12;
    for (int c = 0; c < 16; c++) begin
      error = f_vco_hz(c, VSET, 0.0) - target;
      if (error < 0) error = -error;
      if (error < best) best = error;
    end
    error = f_vco_hz(code, VSET, 0.0) - target;
    if (error < 0) error = -error;
    v = v_lock(code, target, 0.0);
    return error <= best + target / 512.0 && v > VLO && v < VHI;
  endfunction

  // SHIFT CHAIN
  typedef struct packed {
    logic [3:0] band;
    logic       override_on;
    logic [2:0] trim;
    logic [2:0] select;      // sel6 sel3 sel2
    logic       out_on;
    logic       monitor_on;
    logic       hop_ok;
    logic [1:0] scale;
    logic [1:0] lock_tolerance;
    logic [2:0] loss_tolerance;
  } word_t;

  function automatic word_t default_word();
    word_t word;
    word.band           = 4'd0;
    word.override_on    = 1'b0;
    word.trim           = 3'b100;
    word.select         = 3'b010;
    word.out_on         = 1'b1;
    word.monitor_on     = 1'b0;
    word.hop_ok         = 1'b0;
    word.scale          = 2'd0;
    word.lock_tolerance = 2'd1;
    word.loss_tolerance = 3'd2;
    return word;
  endfunction

  task automatic shift_in(input logic [31:0] bits, input int count);
    for (int i = count - 1; i >= 0; i--) begin
      sdi = bits[i];
      #20 sclk = 1'b1;
      #20 sclk = 1'b0;
    end
    #40 sload = 1'b1;
    #100 sload = 1'b0;
    #400;
  endtask

  task automatic load(input word_t word);
    shift_in(32'(word), $bits(word_t));
  endtask

  // SEQUENCES
  task automatic wake_without_search(input string what);
    bit locked;
    real at_us;
    int searches, changes;
    searches = preset_rises;
    changes  = band_changes;
    stby = 1'b0;
    wait_lock(40.0, locked, at_us);
    check(locked, $sformatf("%s (%0.2f us)", what, at_us));
    check(preset_rises == searches && band_changes == changes, "no search, band kept");
  endtask

  task automatic power_up(input real fref_mhz);
    rst_n = 1'b0;
    stby  = 1'b0;
    core.fref_mhz = fref_mhz;
    core.ref_on   = 1'b1;
    core.drift_hz = 0.0;
    core.vctrl    = 0.0;
    #200 rst_n = 1'b1;
  endtask

  task automatic wait_lock(input real timeout_us, output bit locked, output real at_us);
    realtime start;
    start  = $realtime;
    locked = 1'b0;
    fork
      begin wait (lock); locked = 1'b1; end
      #(timeout_us * 1000.0);
    join_any
    disable fork;
    at_us = ($realtime - start) / 1000.0;
  endtask

  task automatic cold_start(input real fref_mhz);
    bit locked;
    real at_us;
    int drops;
    $display("case cold start at %0.3f MHz", fref_mhz);
    power_up(fref_mhz);
    gate_cycles.delete();
    short_settles = 0;
    wait_lock(60.0, locked, at_us);
    check(locked, $sformatf("lock rises (%0.2f us after rst_n, loop closed at %0.2f us)", at_us,
                            at_us - ($realtime - t_preset_fall) / 1000.0));
    check(band_right(band, fref_mhz), $sformatf("band %0d is right for %0.1f MHz", band, fref_mhz));
    check(band_changes == close_changes, "no band step after the close");
    check(core.vctrl > VLO && core.vctrl < VHI, $sformatf("vctrl %0.3f V inside the window", core.vctrl));
    check(!recal && !cal_fail, "recal and cal_fail low");
    check(t_vco_rise - t_bias_rise >= 130.0,
          $sformatf("vco on %0.0f ns after the bias (>= 130)", t_vco_rise - t_bias_rise));
    check_windows();
    check(sel3 && en_div3 && !en_div6 && en_out && !sel2 && !sel6, "/3 path on alone");
    drops = lock_drops;
    #20us;
    check(lock && lock_drops == drops, "lock holds for 20 us");
  endtask

  // 32, 64, 128 and 128 clk_q cycles, one or two of 128 for the redundant decision, then the
  // fine count's 256; each within one fb period of the gate's step.
  task automatic check_windows();
    real expected[$];
    bit ok;
    int redundant;
    expected = '{32.0, 64.0, 128.0, 128.0};
    ok = gate_cycles.size() > 7;
    for (int i = 0; ok && i < 4; i++)
      ok = gate_cycles[i] > expected[i] - 0.3 && gate_cycles[i] < expected[i] + 0.3;
    redundant = 0;
    for (int i = 4; ok && i < gate_cycles.size(); i++) begin
      if (gate_cycles[i] > 127.7 && gate_cycles[i] < 128.3 && i < 6) redundant++;
      else ok = gate_cycles[i] > 255.7 && gate_cycles[i] < 256.3;
    end
    check(ok && redundant >= 1, $sformatf("search windows 32, 64, 128, 128 and %0d of 128, then 256 (clk_q cycles)",
                                          redundant));
    check(short_settles == 0, "every search window at least 30 ns after its band change");
  endtask

  task automatic outside_after_close();
    bit locked;
    real at_us;
    int searches;
    $display("case vctrl outside the window after the close: one step");
    power_up(250.0);
    wait (preset);
    wait (!preset);
    searches = preset_rises;
    core.drift_hz = -100.0e6;
    wait_lock(40.0, locked, at_us);
    check(locked, $sformatf("lock rises (%0.2f us after the close)", at_us));
    check(band == 5 && preset_rises == searches + 1, $sformatf("one step from band 6 to %0d, no search", band));
    check(core.vctrl > VLO && core.vctrl < VHI, $sformatf("vctrl %0.3f V inside the window", core.vctrl));
    core.drift_hz = 0.0;
  endtask

  task automatic no_band(input real fref_mhz);
    int drops;
    $display("case no band reaches %0.1f MHz", fref_mhz);
    power_up(fref_mhz);
    drops = lock_drops;
    fork
      wait (cal_fail);
      #80us;
    join_any
    disable fork;
    check(cal_fail, "cal_fail rises");
    check(!lock && lock_drops == drops, "lock never rises");
    check(recal, "recal high");
    #20us;
    check(cal_fail && !lock, "still failed and unlocked 20 us later");
  endtask

  task automatic recover_by_word();
    bit locked;
    real at_us;
    $display("case failed calibration left by a new word at 250 MHz");
    core.fref_mhz = 250.0;
    load(default_word());
    wait_lock(60.0, locked, at_us);
    check(locked, $sformatf("lock rises after the word (%0.2f us)", at_us));
    check(!cal_fail && !recal, "cal_fail and recal cleared");
    check(band_right(band, 250.0), $sformatf("band %0d is right", band));
  endtask

  task automatic words();
    word_t word;
    int drops;
    $display("case shift-in words while locked");
    drops = lock_drops;

    word = default_word();
    word.select = 3'b001;
    shift_in(32'(word), 20);
    check(word_error && sel3 && !sel2, "20-bit word with valid fields rejected by its length");

    shift_in(32'(word) >> 1, 20);
    check(word_error && sel3 && !sel2, "20-bit word rejected, /3 kept");

    load(word);
    check(!word_error && sel2 && !sel3 && !sel6, "/2 word applied");
    check(!en_div3 && !en_div6 && en_out, "/2: div3 and /6 off, outbuf on");

    word.select = 3'b100;
    shift_in({32'(word), 1'b0}, 22);
    check(word_error && sel2 && !sel6, "22-bit word rejected, /2 kept");

    word.select = 3'b011;
    load(word);
    check(word_error && sel2 && !sel3, "two outputs selected: rejected");

    word.select = 3'b000;
    load(word);
    check(word_error && sel2, "no output selected: rejected");

    word = default_word();
    word.scale = 2'd3;
    load(word);
    check(word_error && sel2, "reserved window scale: rejected");

    word = default_word();
    word.loss_tolerance = 3'd1;
    load(word);
    check(word_error && sel2, "loss tolerance not above lock tolerance: rejected");

    word = default_word();
    word.select = 3'b100;
    word.trim = 3'b011;
    load(word);
    check(!word_error && sel6 && en_div3 && en_div6, "/6 word applied: div3 and /6 on");
    check({trim2, trim1, trim0} == 3'b011, "trim applied");

    load(default_word());
    check(!word_error && sel3 && en_div3 && !en_div6, "/3 word applied: /6 off");
    check({trim2, trim1, trim0} == 3'b100, "trim back to nominal");

    check(lock && lock_drops == drops, "lock held through every word");
  endtask

  task automatic reference_outage();
    bit locked;
    real at_us, v_hold;
    realtime t_stop;
    int code, searches;
    $display("case reference stopped for 1 us and restarted");
    code = band;
    searches = preset_rises;
    core.ref_on = 1'b0;
    t_stop = $realtime;
    fork
      wait (!en_cp);
      #1us;
    join_any
    disable fork;
    check(!en_cp && !lock, "pump held and lock dropped");
    check($realtime - t_stop <= 50.0, $sformatf("within %0.0f ns (<= 50)", $realtime - t_stop));
    v_hold = core.vctrl;
    #(1000.0 - ($realtime - t_stop));
    check(core.vctrl == v_hold && !en_cp && !lock, "vctrl held while the reference is missing");
    core.ref_on = 1'b1;
    wait_lock(40.0, locked, at_us);
    check(locked, $sformatf("relocks after the reference returns (%0.2f us)", at_us));
    check(at_us > 16.0, "lock rises only after four fine windows (16.4 us)");
    check(band == code && preset_rises == searches, "same band, no search");

    $display("case stby while the reference is missing");
    core.ref_on = 1'b0;
    #300;
    stby = 1'b1;
    #2;
    check(!en_bias && !en_vco && !en_div && !en_vwin && !en_out && !en_div3 && !en_cp && divrst,
          "every enable off at once, dividers in reset");
    #1us;
    core.ref_on = 1'b1;
    #2us;
    wake_without_search("wakes and relocks");
  endtask

  task automatic forced_band();
    word_t word;
    bit locked;
    real at_us;
    int searches;
    $display("case wrong band forced, then released");
    word = default_word();
    word.band = 4'd2;
    word.override_on = 1'b1;
    load(word);
    fork
      wait (!lock);
      #12us;
    join_any
    disable fork;
    check(!lock, "lock drops on the forced band (fine count)");
    #20us;
    check(band == 4'd2 && !lock, "forced band held, no lock");
    searches = preset_rises;
    load(default_word());
    wait_lock(60.0, locked, at_us);
    check(locked, $sformatf("relocks after release (%0.2f us)", at_us));
    check(band_right(band, 250.0), $sformatf("band %0d is right", band));
    check(preset_rises > searches, "a search ran");
  endtask

  task automatic ramp_drift(input real to_hz, input real over_us);
    real from_hz;
    int steps;
    from_hz = core.drift_hz;
    steps = int'(over_us * 10.0);
    for (int i = 1; i <= steps; i++) begin
      #100;
      core.drift_hz = from_hz + (to_hz - from_hz) * i / steps;
    end
  endtask

  task automatic drift_and_standby();
    bit locked;
    real at_us;
    int code, drops, changes, searches;
    $display("case drift out of the window, hop_ok clear");
    code = band;
    drops = lock_drops;
    changes = band_changes;
    ramp_drift(-110.0e6, 30.0);
    #5us;
    check(hi && recal, "vctrl above the window: recal rises");
    check(lock && lock_drops == drops, "lock held through the drift");
    check(band == code && band_changes == changes, "band held (no hop mid-burst)");

    $display("case standby with recal set: step and relock first, wake without a search");
    stby = 1'b1;
    fork
      wait (en_bias == 1'b0);
      #40us;
    join_any
    disable fork;
    #1;
    check(band == code - 1, $sformatf("band stepped once before standby (%0d to %0d)", code, band));
    check(!recal, "recal cleared by the relock");
    check(t_cp_fall < t_divrst_rise && t_divrst_rise < t_vco_fall && t_vco_fall < t_bias_fall,
          "pump held, dividers reset, core and bias off, in that order");
    #5us;
    wake_without_search("relocks after the wake");
  endtask

  task automatic drift_with_hop();
    word_t word;
    bit locked;
    real at_us;
    int code;
    realtime t_band;
    $display("case drift out of the window, hop_ok set");
    word = default_word();
    word.hop_ok = 1'b1;
    load(word);
    code = band;
    fork
      ramp_drift(-215.0e6, 30.0);
      begin
        @(band);
        t_band = $realtime;
      end
    join_any
    check(band == code - 1, $sformatf("band hopped once (%0d to %0d)", code, band));
    check(t_band - t_hi_rise < 1000.0,
          $sformatf("hop %0.0f ns after hi rose", t_band - t_hi_rise));
    wait fork;
    wait_lock(40.0, locked, at_us);
    check(locked && band == code - 1, $sformatf("relocked on the next band (%0.2f us)", at_us));
    check(!recal, "recal cleared after the hop");
    load(default_word());
  endtask

  task automatic standby_plain();
    bit locked;
    real at_us, v_hold;
    int code, searches, changes, edges;
    realtime t_stby, t_wake;
    $display("case standby and wake, recal clear");
    code = band;
    stby = 1'b1;
    t_stby = $realtime;
    #1;
    check(!en_cp, "pump held at once");
    wait (en_bias == 1'b0);
    #1;
    check(t_cp_fall < t_divrst_rise && t_divrst_rise < t_vco_fall && t_vco_fall < t_bias_fall,
          "pump held, dividers reset, core and bias off, in that order");
    check(!en_div3 && !en_out && !en_vwin && !en_div, "div3, outbuf, vwin and feedback off");
    check(!lock, "lock low in standby");
    #200;
    v_hold = core.vctrl;
    edges = gclk_edges;
    #3us;
    check(gclk_edges == edges, "gated clock stopped");
    check(band == code && core.vctrl == v_hold, "band and vctrl held");
    searches = preset_rises;
    changes = band_changes;
    stby = 1'b0;
    t_wake = $realtime;
    wait (en_cp);
    #1;
    check(t_bias_rise < t_divrst_fall && t_vco_rise < t_divrst_fall, "bias and vco on before the release");
    check(t_divrst_fall - t_vco_rise >= 300.0,
          $sformatf("release %0.0f ns after the vco (>= 300)", t_divrst_fall - t_vco_rise));
    check(t_divrst_fall - t_clkq_rise < 2.0 || t_divrst_fall == t_clkq_rise,
          "release in step with clk_q");
    check(t_cp_rise > t_divrst_fall, "pump after the release");
    wait_lock(40.0, locked, at_us);
    check(locked, $sformatf("relocks (%0.2f us after the pump)", at_us));
    check(($realtime - t_wake) / 1000.0 < 5.0,
          $sformatf("lock %0.2f us after the wake (< 5, one fine window)", ($realtime - t_wake) / 1000.0));
    check(preset_rises == searches && band_changes == changes && band == code, "no search, band kept");
  endtask

  task automatic standby_mid_search();
    bit locked;
    real at_us;
    int searches;
    $display("case standby during the search: the wake searches");
    power_up(250.0);
    #6us;
    stby = 1'b1;
    #3us;
    check(!en_bias && recal, "asleep with recal set");
    searches = preset_rises;
    stby = 1'b0;
    wait_lock(60.0, locked, at_us);
    check(locked, $sformatf("locks after the wake (%0.2f us)", at_us));
    check(preset_rises > searches && band_right(band, 250.0), $sformatf("searched, band %0d right", band));
  endtask

  // From 245 to 255 MHz in steps of 0.25 MHz: the band chosen at the close is kept, so the
  // redundant decision has left nothing for the window check after the close to mend.
  task automatic cold_start_sweep();
    int stepped, wrong, points;
    real fref_mhz;
    $display("case cold starts from 245 to 255 MHz: band at the close");
    stepped = 0;
    wrong = 0;
    points = 0;
    for (int i = 0; i <= 40; i++) begin
      fref_mhz = 245.0 + 0.25 * i;
      power_up(fref_mhz);
      fork
        begin wait (preset); wait (!preset); end
        #60us;
      join_any
      disable fork;
      #3us;
      points++;
      if (band_changes != close_changes) begin
        stepped++;
        $display("  band stepped after the close at %0.2f MHz (to %0d)", fref_mhz, band);
      end
      if (!band_right(band, fref_mhz) || preset) begin
        wrong++;
        $display("  band %0d wrong or loop not closed at %0.2f MHz", band, fref_mhz);
      end
    end
    check(points == 41 && stepped == 0 && wrong == 0,
          $sformatf("%0d cold starts: %0d with a band step after the close, %0d with a wrong band",
                    points, stepped, wrong));
  endtask

  // The loop open with vctrl inside the window at the lock voltage of 250 MHz while the
  // reference runs at 250.5 MHz: the fine count reads about 2 counts in 1024, so lock must never
  // rise, although vwin says nothing.
  task automatic open_loop();
    int rises;
    $display("case open loop inside the window at 250.5 MHz");
    power_up(250.5);
    core.open_mhz = 250.0;
    rises = 0;
    fork
      forever begin @(posedge lock); rises++; end
      #60us;
    join_any
    disable fork;
    check(rises == 0 && !lock, $sformatf("lock never rises in 60 us (%0d rises)", rises));
    core.open_mhz = 0.0;
  endtask

  task automatic relock_on_band(input int code, input int searches, input int changes);
    bit locked;
    real at_us;
    wait_lock(40.0, locked, at_us);
    check(locked, $sformatf("locked, or relocks %0.2f us later", at_us));
    check(band == code && band_changes == changes && preset_rises == searches,
          $sformatf("band %0d kept (was %0d), no step and no search", band, code));
  endtask

  // The reference misses edges for a gap shorter than a window: the pump must be held before
  // DN has moved vctrl by 0.15 V, and the loop must relock on the same band.
  task automatic reference_gap(input real gap_ns);
    bit locked;
    real at_us, v_before, v_least;
    realtime t_last, t_hold;
    int code, searches, changes;
    $display("case reference gap of %0.0f ns while locked", gap_ns);
    wait_lock(40.0, locked, at_us);
    code = band;
    searches = preset_rises;
    changes = band_changes;
    @(posedge core.ref_clk);
    t_last = $realtime;
    v_before = core.vctrl;
    v_least = v_before;
    core.ref_on = 1'b0;
    t_hold = 0.0;
    fork
      begin
        fork
          begin wait (!en_cp); t_hold = $realtime; end
          #(gap_ns + 200.0);
        join_any
        disable fork;
      end
      repeat (int'(gap_ns) + 200) begin
        #1;
        if (core.vctrl < v_least) v_least = core.vctrl;
      end
      #(gap_ns - 2.0) core.ref_on = 1'b1;
    join
    if (t_hold == 0.0)
      check(1'b0, $sformatf("pump held within 50 ns of the last reference edge (not held in %0.0f ns)",
                            gap_ns + 200.0));
    else
      check(t_hold - t_last <= 50.0,
            $sformatf("pump held %0.1f ns after the last reference edge (<= 50)", t_hold - t_last));
    check(v_before - v_least < 0.15, $sformatf("vctrl moved %0.3f V (< 0.15)", v_before - v_least));

    // The window that holds the gap ends within 4.2 us; whatever it decides shows by then.
    #6us;
    relock_on_band(code, searches, changes);
  endtask

  // Four fb pulses go missing while locked: one window reads 4 counts short with vctrl inside
  // the window, so lock drops and the loop must relock on the same band.
  task automatic feedback_slip();
    bit locked;
    real at_us;
    int code, searches, changes, drops;
    $display("case four fb pulses missing while locked");
    wait_lock(40.0, locked, at_us);
    code = band;
    searches = preset_rises;
    changes = band_changes;
    drops = lock_drops;
    #1us;
    core.fb_skip = 4;
    #6us;
    check(lock_drops == drops + 1 && !hi && !lo, "lock dropped once, vctrl inside the window");
    relock_on_band(code, searches, changes);
  endtask

  // A wake while the band steps and relocks before standby: the core must stay on, and lock
  // must return from that relock.
  task automatic wake_during_step();
    bit locked;
    real at_us;
    int code, vco_falls, out_falls, reset_rises;
    $display("case stby pulse of 5 us during the step and relock before standby");
    power_up(250.0);
    wait_lock(60.0, locked, at_us);
    code = band;
    ramp_drift(-110.0e6, 30.0);
    #5us;
    check(recal && lock, "recal set while locked");
    vco_falls = 0;
    out_falls = 0;
    reset_rises = 0;
    fork
      begin
        fork
          forever begin @(negedge en_vco); vco_falls++; end
          forever begin @(negedge en_out); out_falls++; end
          forever begin @(posedge divrst); reset_rises++; end
        join
      end
      begin
        stby = 1'b1;
        #5us;
        stby = 1'b0;
        wait_lock(40.0, locked, at_us);
        #2us;
      end
    join_any
    disable fork;
    check(band == code - 1, $sformatf("band stepped once (%0d to %0d)", code, band));
    check(vco_falls == 0 && out_falls == 0 && reset_rises == 0,
          $sformatf("core kept on: en_vco fell %0d, en_out fell %0d, divrst rose %0d times",
                    vco_falls, out_falls, reset_rises));
    check(locked && at_us < 15.0, $sformatf("lock %0.2f us after the wake (< 15)", at_us));
    check(!recal, "recal cleared");
    core.drift_hz = 0.0;
  endtask

  // RUN
  initial begin
    cold_start(250.0);
    cold_start(245.0);
    cold_start(255.0);
    // the target at the first trial code's frequency, and halfway between codes 6 and 7
    cold_start(f_vco_hz(8, VSET, 0.0) / 32.0e6);
    cold_start((f_vco_hz(6, VSET, 0.0) + f_vco_hz(7, VSET, 0.0)) / 64.0e6);
    no_band(290.0);
    no_band(215.0);
    recover_by_word();
    words();
    reference_outage();
    reference_gap(60.0);
    reference_gap(100.0);
    feedback_slip();
    forced_band();
    outside_after_close();
    cold_start(250.0);
    drift_and_standby();
    drift_with_hop();
    core.drift_hz = 0.0;
    cold_start(250.0);
    standby_plain();
    standby_mid_search();
    wake_during_step();
    open_loop();
    cold_start_sweep();
    $display("case whole run");
    check(short_locks == 0, $sformatf("no lock pulse shorter than 1 us (%0d seen)", short_locks));
    check(gate_moves > 0 && gate_moves_fb_high == 0,
          $sformatf("fbgate moved only while fb was low out of reset (%0d moves, %0d with fb high)",
                    gate_moves, gate_moves_fb_high));
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #8ms;
    $display("  FAIL  bench time-out");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
