// Start-up, band search, lock, loss of lock, recal and standby sequence of the analog core.
`timescale 1ns/1ps
module logic_sequencer #(
  parameter int BIAS_WAIT       = 10,   // clk_q cycles, bias settling
  parameter int VCO_WAIT        = 20,   // oscillator amplitude
  parameter int BAND_SETTLE     = 2,    // oscillator on a new code
  parameter int PRESET_SETTLE   = 16,   // cycles of preset before the first count
  parameter int CLOSE_WAIT      = 64,   // loop settling before the window check
  parameter int PUMP_DELAY      = 1,    // from the dividers' release to the pump's enable
  parameter int FINE_WINDOW     = 256,
  parameter int LOCK_WINDOWS    = 4,
  parameter int ACQUIRE_WINDOWS = 8,
  parameter int REACH           = 6     // counts in 512: farther than this no band reaches the target
) (
  input  logic               gclk,
  input  logic               rst_sync_n,
  input  logic               stby_req,
  input  logic               lo,
  input  logic               hi,
  input  logic               reference_lost,  // watchdog, gclk domain
  // working registers
  input  logic [3:0]         band_override,
  input  logic               override_on,
  input  logic               hop_ok,
  input  logic [1:0]         window_scale,
  input  logic [1:0]         lock_tolerance,
  input  logic [2:0]         loss_tolerance,
  input  logic               word_applied,
  // count
  output logic               count_start,
  output logic [9:0]         count_cycles,
  input  logic               count_done,
  input  logic signed [13:0] difference,
  // analog core
  output logic [3:0]         band,
  output logic               en_bias,
  output logic               en_vco,
  output logic               en_div,
  output logic               en_cp,
  output logic               en_vwin,
  output logic               en_path,      // output path (outbuf, div3, /6 as selected)
  output logic               preset,
  output logic               divrst,
  // status
  output logic               lock,
  output logic               recal,
  output logic               cal_fail,
  output logic               sleep_ready
);

  typedef enum logic [4:0] {
    BIAS, START, SEARCH, MEASURE_SETTLE, MEASURE_COUNT, DECIDE, CLOSE, CLOSE_WAIT_STATE,
    ACQUIRE, LOCKED, STEP, FAIL, DOWN_PUMP, DOWN_DIVIDERS, DOWN_CORE, DOWN_BIAS, SLEEP,
    WAKE_CORE, WAKE_RELEASE, WAKE_PUMP
  } state_t;

  typedef enum logic [1:0] {SAR, NEAR_CHOSEN, NEAR_NEIGHBOUR} search_phase_t;

  state_t        state;
  search_phase_t phase;
  logic [7:0]    timer;

  // INPUT SYNCHRONISERS
  logic [1:0] lo_sync, hi_sync;
  logic       lost_seen;
  logic       outside, out_low, out_high;

  always_ff @(posedge gclk or negedge rst_sync_n)
    if (!rst_sync_n) {lo_sync, hi_sync, lost_seen} <= '0;
    else             {lo_sync, hi_sync, lost_seen} <= {lo_sync[0], lo, hi_sync[0], hi, reference_lost};

  assign out_low  = lo_sync[1];
  assign out_high = hi_sync[1];
  assign outside  = out_low || out_high;

  // SEARCH REGISTERS
  logic [1:0]         bit_index;
  logic [3:0]         trial;
  logic [3:0]         chosen;
  logic signed [13:0] chosen_difference;
  logic [3:0]         neighbour;
  logic [9:0]         search_window;

  always_comb
    case (bit_index)
      2'd3:    search_window = 10'd32 << window_scale;
      2'd2:    search_window = 10'd64 << window_scale;
      default: search_window = 10'd128 << window_scale;
    endcase

  // ACQUISITION REGISTERS
  logic [2:0] good_windows;
  logic [3:0] windows;
  logic [1:0] outside_windows;
  logic       outside_in_window;
  logic       stepped;
  logic [1:0] searches;
  logic       calibrated;
  logic       recal_high;      // the excursion that set recal was above the window
  logic       before_sleep;    // stepping and relocking before standby
  logic       one_window;      // one fine window to lock, after a wake with recal clear
  logic       override_before;

  logic [13:0] magnitude;
  logic        within_lock, beyond_loss;
  logic        step_up_possible, step_down_possible;

  assign magnitude   = difference < 0 ? 14'(-difference) : 14'(difference);
  assign within_lock = magnitude <= 14'(lock_tolerance);
  assign beyond_loss = magnitude > 14'(loss_tolerance);
  assign step_up_possible   = band != 4'd15;
  assign step_down_possible = band != 4'd0;

  logic in_standby, in_search, in_loop;

  assign in_standby = state == DOWN_PUMP || state == DOWN_DIVIDERS || state == DOWN_CORE
                   || state == DOWN_BIAS || state == SLEEP;
  assign in_search  = state == SEARCH || state == MEASURE_SETTLE || state == MEASURE_COUNT
                   || state == DECIDE;
  assign in_loop    = state == CLOSE || state == CLOSE_WAIT_STATE || state == ACQUIRE
                   || state == LOCKED;

  // DECISIONS
  // Higher code, lower frequency: a SAR bit stays while the oscillator runs fast. The redundant
  // decision takes the nearer of the chosen code and its neighbour.
  logic [3:0]  kept;
  logic [13:0] chosen_magnitude;
  logic        take_neighbour;
  logic [13:0] best_magnitude;
  logic        lock_window, acquire_failed;
  logic [2:0]  last_window;

  assign kept             = difference > 0 ? trial : trial & ~(4'd1 << bit_index);
  assign chosen_magnitude = chosen_difference < 0 ? 14'(-chosen_difference)
                                                  : 14'(chosen_difference);
  assign take_neighbour   = neighbour != chosen && magnitude < chosen_magnitude;
  assign best_magnitude   = take_neighbour ? magnitude : chosen_magnitude;

  assign lock_window    = within_lock && !outside_in_window;
  assign last_window    = one_window ? 3'd0 : 3'(LOCK_WINDOWS - 1);

  // One band step: towards the window after a vwin excursion, against the count's sign after a
  // fine-count failure.
  logic       window_step_ok, count_step_ok, recal_step_ok;
  logic [3:0] window_step, count_step, recal_step;

  assign window_step_ok = out_high ? step_down_possible : step_up_possible;
  assign window_step    = out_high ? band - 4'd1 : band + 4'd1;
  assign count_step_ok  = difference > 0 ? step_up_possible : step_down_possible;
  assign count_step     = difference > 0 ? band + 4'd1 : band - 4'd1;
  assign recal_step_ok  = recal_high ? step_down_possible : step_up_possible;
  assign recal_step     = recal_high ? band - 4'd1 : band + 4'd1;
  assign acquire_failed = !(lock_window && good_windows == last_window)
                       && ((outside_in_window && outside_windows == 2'd1)
                           || windows == 4'(ACQUIRE_WINDOWS - 1));

  task automatic step_to(input logic [3:0] code);
    band    <= code;
    stepped <= 1'b1;
    preset  <= 1'b1;
    timer   <= 8'(PRESET_SETTLE - 1);
    state   <= STEP;
  endtask

  task automatic next_window();
    count_cycles      <= 10'(FINE_WINDOW);
    count_start       <= 1'b1;
    outside_in_window <= outside;
  endtask

  task automatic acquire();
    good_windows    <= '0;
    windows         <= '0;
    outside_windows <= '0;
    one_window      <= 1'b0;
    next_window();
    state <= ACQUIRE;
  endtask

  // SEQUENCE
  always_ff @(posedge gclk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      state             <= BIAS;
      phase             <= SAR;
      timer             <= 8'(BIAS_WAIT - 1);
      band              <= 4'd8;
      en_bias           <= 1'b1;
      en_vco            <= 1'b0;
      en_div            <= 1'b0;
      en_cp             <= 1'b0;
      en_vwin           <= 1'b0;
      en_path           <= 1'b0;
      preset            <= 1'b0;
      divrst            <= 1'b1;
      lock              <= 1'b0;
      recal             <= 1'b0;
      cal_fail          <= 1'b0;
      sleep_ready       <= 1'b0;
      count_start       <= 1'b0;
      count_cycles      <= 10'(FINE_WINDOW);
      bit_index         <= 2'd3;
      trial             <= 4'd8;
      chosen            <= 4'd0;
      chosen_difference <= '0;
      neighbour         <= 4'd0;
      good_windows      <= '0;
      windows           <= '0;
      outside_windows   <= '0;
      outside_in_window <= 1'b0;
      stepped           <= 1'b0;
      searches          <= '0;
      calibrated        <= 1'b0;
      recal_high        <= 1'b0;
      before_sleep      <= 1'b0;
      one_window        <= 1'b0;
      override_before   <= 1'b0;
    end else begin
      count_start     <= 1'b0;
      override_before <= override_on;
      if (timer != 0) timer <= timer - 8'd1;
      if (outside) outside_in_window <= 1'b1;
      if (override_on) band <= band_override;

      // With recal set, one band step and a relock come before standby, so that a wake never
      // needs a search.
      if (stby_req && !sleep_ready && !before_sleep &&
          !in_standby) begin
        if (state == LOCKED && recal && !override_on && recal_step_ok) begin
          before_sleep <= 1'b1;
          lock         <= 1'b0;
          step_to(recal_step);
        end else begin
          if (in_search) recal <= 1'b1;
          state <= DOWN_PUMP;
        end
      end else if (lost_seen == 1'b0 && reference_lost && in_loop) begin
        // The watchdog has held the pump: relock on the held band.
        lock  <= 1'b0;
        timer <= 8'(CLOSE_WAIT - 1);
        state <= CLOSE_WAIT_STATE;
      end else if (lost_seen == 1'b0 && reference_lost && in_search) begin
        state <= SEARCH;
      end else if (override_before && !override_on && !lock && !in_standby &&
                   state != FAIL) begin
        // A released override that left the loop unlocked: search at once.
        searches <= '0;
        state    <= SEARCH;
      end else begin
        case (state)

          // START-UP
          BIAS:
            if (timer == 0) begin
              en_vco  <= 1'b1;
              en_div  <= 1'b1;
              en_vwin <= 1'b1;
              en_path <= 1'b1;
              en_cp   <= 1'b1;
              preset  <= 1'b1;
              divrst  <= 1'b0;
              timer   <= 8'(VCO_WAIT - 1);
              state   <= START;
            end
          START:
            if (timer == 0) begin
              searches <= '0;
              state    <= SEARCH;
            end

          // BAND SEARCH
          SEARCH:
            if (override_on) begin
              timer  <= 8'(PRESET_SETTLE - 1);
              preset <= 1'b1;
              state  <= STEP;
            end else begin
              lock            <= 1'b0;
              preset          <= 1'b1;
              en_cp           <= 1'b1;
              phase           <= SAR;
              bit_index       <= 2'd3;
              trial           <= 4'd8;
              band            <= 4'd8;
              stepped         <= 1'b0;
              if (searches != 2'd3) searches <= searches + 2'd1;
              timer           <= 8'(PRESET_SETTLE - 1);
              state           <= MEASURE_SETTLE;
            end
          MEASURE_SETTLE:
            if (timer == 0) begin
              count_cycles <= phase == SAR ? search_window : 10'd128 << window_scale;
              count_start  <= 1'b1;
              state        <= MEASURE_COUNT;
            end
          MEASURE_COUNT:
            if (count_done) state <= DECIDE;
          DECIDE:
            case (phase)
              SAR: begin
                timer <= 8'(BAND_SETTLE - 1);
                state <= MEASURE_SETTLE;
                if (bit_index != 2'd0) begin
                  bit_index <= bit_index - 2'd1;
                  trial     <= kept | (4'd1 << (bit_index - 2'd1));
                  band      <= kept | (4'd1 << (bit_index - 2'd1));
                end else if (difference <= 0) begin
                  // The last bit was cleared, so the chosen code has no count yet.
                  chosen <= kept;
                  band   <= kept;
                  phase  <= NEAR_CHOSEN;
                end else begin
                  chosen            <= kept;
                  chosen_difference <= difference;
                  neighbour         <= kept == 4'd15 ? kept : kept + 4'd1;
                  band              <= kept == 4'd15 ? kept : kept + 4'd1;
                  phase             <= NEAR_NEIGHBOUR;
                  if (kept == 4'd15) state <= DECIDE;
                end
              end
              NEAR_CHOSEN: begin
                chosen_difference <= difference;
                if (difference > 0 ? chosen == 4'd15 : chosen == 4'd0) begin
                  neighbour <= chosen;
                  phase     <= NEAR_NEIGHBOUR;
                  state     <= DECIDE;
                end else begin
                  neighbour <= difference > 0 ? chosen + 4'd1 : chosen - 4'd1;
                  band      <= difference > 0 ? chosen + 4'd1 : chosen - 4'd1;
                  phase     <= NEAR_NEIGHBOUR;
                  timer     <= 8'(BAND_SETTLE - 1);
                  state     <= MEASURE_SETTLE;
                end
              end
              default: begin
                band <= take_neighbour ? neighbour : chosen;
                if (best_magnitude > (14'(REACH) << window_scale)) begin
                  state <= FAIL;
                end else begin
                  timer <= 8'(BAND_SETTLE - 1);
                  state <= CLOSE;
                end
              end
            endcase

          // CLOSE AND LOCK
          CLOSE:
            if (timer == 0) begin
              preset <= 1'b0;
              en_cp  <= 1'b1;
              timer  <= 8'(CLOSE_WAIT - 1);
              state  <= CLOSE_WAIT_STATE;
            end
          CLOSE_WAIT_STATE:
            if (timer == 0) begin
              if (outside && !stepped && !override_on && window_step_ok) step_to(window_step);
              else                                                      acquire();
            end
          ACQUIRE:
            if (count_done) begin
              next_window();
              windows <= windows + 4'd1;
              if (lock_window) begin
                good_windows <= good_windows + 3'd1;
                if (good_windows == last_window) begin
                  lock       <= !before_sleep;
                  calibrated <= 1'b1;
                  cal_fail   <= 1'b0;
                  searches   <= '0;
                  stepped    <= 1'b0;
                  recal      <= 1'b0;
                  state      <= LOCKED;
                end
              end else begin
                good_windows <= '0;
              end
              if (outside_in_window) outside_windows <= outside_windows + 2'd1;
              else                   outside_windows <= '0;
              if (acquire_failed) begin
                before_sleep <= 1'b0;
                if (before_sleep && stby_req) begin
                  state <= DOWN_PUMP;
                end else if (override_on) begin
                  windows         <= '0;
                  outside_windows <= '0;
                end else if (!stepped && (outside ? window_step_ok : count_step_ok)) begin
                  step_to(outside ? window_step : count_step);
                end else if (searches < 2'd2) begin
                  state <= SEARCH;
                end else begin
                  state <= FAIL;
                end
              end
            end
          STEP:
            if (timer == 0) state <= CLOSE;

          // LOCKED
          // Only the fine count declares loss of lock, and vwin raises recal. A wake that came
          // during the relock before standby keeps the core on.
          LOCKED: begin
            if (before_sleep) begin
              before_sleep <= 1'b0;
              if (stby_req) state <= DOWN_PUMP;
              else          lock  <= 1'b1;
            end else if (outside && !recal) begin
              recal      <= 1'b1;
              recal_high <= out_high;
            end
            if (!before_sleep && outside && hop_ok && !override_on && window_step_ok) begin
              lock  <= 1'b0;
              recal <= 1'b1;
              step_to(window_step);
            end else if (!before_sleep && count_done) begin
              next_window();
              // A short gap in the reference spoils one window on a band that is right, so
              // the band steps only when vwin reads outside.
              if (beyond_loss) begin
                lock <= 1'b0;
                if (override_on || !outside) acquire();
                else if (window_step_ok)     step_to(window_step);
                else                         state <= SEARCH;
              end
            end
          end

          // CALIBRATION FAILED
          // vctrl is parked at vset until a new word or a wake.
          FAIL: begin
            lock     <= 1'b0;
            recal    <= 1'b1;
            cal_fail <= 1'b1;
            preset   <= 1'b1;
            if (word_applied) begin
              cal_fail <= 1'b0;
              searches <= '0;
              state    <= SEARCH;
            end
          end

          // STANDBY
          DOWN_PUMP: begin
            before_sleep <= 1'b0;
            lock   <= 1'b0;
            en_cp  <= 1'b0;
            preset <= 1'b0;
            state  <= DOWN_DIVIDERS;
          end
          DOWN_DIVIDERS: begin
            divrst <= 1'b1;
            state  <= DOWN_CORE;
          end
          DOWN_CORE: begin
            en_vco  <= 1'b0;
            en_div  <= 1'b0;
            en_vwin <= 1'b0;
            en_path <= 1'b0;
            state   <= DOWN_BIAS;
          end
          DOWN_BIAS: begin
            en_bias <= 1'b0;
            state   <= SLEEP;
          end
          SLEEP:
            if (stby_req) begin
              sleep_ready <= 1'b1;
            end else begin
              sleep_ready <= 1'b0;
              en_bias     <= 1'b1;
              en_vco      <= 1'b1;
              en_div      <= 1'b1;
              en_vwin     <= 1'b1;
              en_path     <= 1'b1;
              timer       <= 8'(VCO_WAIT - 1);
              state       <= WAKE_CORE;
            end

          // WAKE
          // The dividers restart on a clk_q edge, and retime puts that on a reference edge.
          WAKE_CORE:
            if (timer == 0) begin
              divrst <= 1'b0;
              timer  <= 8'(PUMP_DELAY - 1);
              state  <= WAKE_RELEASE;
            end
          WAKE_RELEASE:
            if (timer == 0) begin
              en_cp <= 1'b1;
              state <= WAKE_PUMP;
            end
          WAKE_PUMP:
            if (recal || !calibrated) begin
              cal_fail <= 1'b0;
              searches <= '0;
              state    <= SEARCH;
            end else begin
              stepped <= 1'b0;
              acquire();
              one_window <= 1'b1;
            end

          default: state <= BIAS;
        endcase
      end
    end

endmodule
