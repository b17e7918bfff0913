// Feedback count at full resolution: fb_q counter and the fb/4 divider's state bits, read frozen.
`timescale 1ns/1ps
module logic_count (
  input  logic               gclk,
  input  logic               rst_n,       // asynchronous, for the fb_q counter
  input  logic               rst_sync_n,
  input  logic               fb,
  input  logic               fbh,
  input  logic               fbq,
  input  logic               start,       // one gclk pulse
  input  logic [9:0]         cycles,      // window in clk_q cycles
  output logic               fbgate,      // fb into the fb/4 divider: low only to freeze it for a read
  output logic               done,        // one gclk pulse
  output logic signed [13:0] difference   // fb edges counted less 4 * cycles
);

  // FB_Q COUNTER
  logic [11:0] rises;

  always_ff @(posedge fbq or negedge rst_n)
    if (!rst_n) rises <= '0;
    else        rises <= rises + 12'd1;

  // GATE LATCH
  // The count gate in the core is a plain AND, so fbgate may move only while fb is low: a latch
  // open while fb is low does that without a flop on fb. gate_open changes a flop delay after a
  // clk_q edge, which near lock is just after fb rises and the latch has closed; the flow must
  // carry that hold check against fb's rising edge. fb is the fb stage's qb, high while the
  // dividers are in reset, so the latch is set while rst_sync_n is low (the dividers are in reset
  // then too) and holds fbgate high until fb first falls after their release.
  logic gate_open;

  always_latch
    if (!rst_sync_n) fbgate = 1'b1;
    else if (!fb)    fbgate = gate_open;

  // WINDOW (gclk)
  // The gate stays open between windows, so the watchdog's counter on fb_q keeps running. It
  // closes for one cycle before and after each window, and the counter and the divider's two
  // bits are read frozen then (state 1 is entered on fb_q's rising edge), so neither is reset.
  typedef enum logic [1:0] {IDLE, BASE, RUN, STOP} count_state_t;
  count_state_t state;
  logic [9:0]   timer;
  logic [11:0]  rises_start;
  logic [1:0]   phase_start;
  logic [1:0]   phase_now;
  logic [1:0]   phase_delta, first_rise;
  logic [11:0]  rises_delta;
  logic [13:0]  edges;

  assign phase_now   = {fbq ^ fbh, fbh};
  assign phase_delta = phase_now - phase_start;
  assign first_rise  = 2'd0 - phase_start;
  assign rises_delta = rises - rises_start - 12'(phase_delta > first_rise);
  assign edges       = {rises_delta, phase_delta};

  always_ff @(posedge gclk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      state       <= IDLE;
      timer       <= '0;
      gate_open   <= 1'b1;
      rises_start <= '0;
      phase_start <= '0;
      done        <= 1'b0;
      difference  <= '0;
    end else begin
      done <= 1'b0;
      // A start aborts any window under way, so a stale result never reaches the sequencer.
      if (start) begin
        gate_open <= 1'b0;
        state     <= BASE;
      end else case (state)
        IDLE: ;
        BASE: begin
          rises_start <= rises;
          phase_start <= phase_now;
          gate_open   <= 1'b1;
          timer       <= cycles - 10'd1;
          state       <= RUN;
        end
        RUN:
          if (timer != 0) begin
            timer <= timer - 10'd1;
          end else begin
            gate_open <= 1'b0;
            state     <= STOP;
          end
        STOP: begin
          difference <= $signed(edges) - $signed({2'b00, cycles, 2'b00});
          done       <= 1'b1;
          gate_open  <= 1'b1;
          state      <= IDLE;
        end
      endcase
    end

endmodule
