// Reference watchdog: two fb_q cycles without a clk_q edge hold the pump at once.
`timescale 1ns/1ps
module logic_watchdog (
  input  logic clk_q,
  input  logic gclk,
  input  logic rst_n,        // asynchronous, for the fb_q registers
  input  logic rst_sync_n,
  input  logic fbq,
  output logic fired,        // fb_q domain: pump and lock off while high
  output logic event_seen    // gclk domain: high from the firing until the handshake ends
);

  // MISSED CLK_Q LEVELS
  // clk_q's own levels clear these flops, one while it is high and one while it is low, so
  // whichever level clk_q stops at, one of them is set by the next fb_q edge and seen set by the
  // one after. fb_q's period is longer than a half period of clk_q below 15 GHz, so a running
  // clk_q clears both between any two fb_q edges.
  logic clear_high, clear_low, stopped_high, stopped_low;

  assign clear_high = clk_q || !rst_n;
  assign clear_low  = !clk_q || !rst_n;

  always_ff @(posedge fbq or posedge clear_high)
    if (clear_high) stopped_low <= 1'b0;
    else            stopped_low <= 1'b1;

  always_ff @(posedge fbq or posedge clear_low)
    if (clear_low) stopped_high <= 1'b0;
    else           stopped_high <= 1'b1;

  // FLAG AND HANDSHAKE
  // The flag stays set until the gclk side has seen it, so a short outage still reaches the
  // sequencer.
  logic [1:0] ack_sync;
  logic       fired_meta, fired_sync;

  always_ff @(posedge fbq or negedge rst_n)
    if (!rst_n) begin
      ack_sync <= '0;
      fired    <= 1'b0;
    end else begin
      ack_sync <= {ack_sync[0], fired_sync};
      if (stopped_low || stopped_high) fired <= 1'b1;
      else if (ack_sync[1])            fired <= 1'b0;
    end

  always_ff @(posedge gclk or negedge rst_sync_n)
    if (!rst_sync_n) {fired_sync, fired_meta} <= 2'b00;
    else             {fired_sync, fired_meta} <= {fired_meta, fired};

  assign event_seen = fired_sync;

endmodule
