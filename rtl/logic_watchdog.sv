// Reference watchdog: fb counts while clk_q is missing and drops the pump at once.
`timescale 1ns/1ps
module logic_watchdog (
  input  logic gclk,
  input  logic rst_n,        // asynchronous, for the fb registers
  input  logic rst_sync_n,
  input  logic fb,
  output logic fired,        // fb domain: pump and lock off while high
  output logic event_seen    // gclk domain: high from the firing until the handshake ends
);

  // CLK_Q TICK (gclk)
  logic tick, fired_meta, fired_sync;

  always_ff @(posedge gclk or negedge rst_sync_n)
    if (!rst_sync_n) {tick, fired_sync, fired_meta} <= 3'b000;
    else             {tick, fired_sync, fired_meta} <= {~tick, fired_meta, fired};

  assign event_seen = fired_sync;

  // COUNTER ON FB
  // 32 fb cycles are 8 fb_q cycles. A tick edge clears the count; the flag stays set until the
  // gclk side has seen it, so a short outage still reaches the sequencer.
  logic [2:0] tick_sync;
  logic [1:0] ack_sync;
  logic [4:0] count;

  always_ff @(posedge fb or negedge rst_n)
    if (!rst_n) begin
      tick_sync <= '0;
      ack_sync  <= '0;
      count     <= '0;
      fired     <= 1'b0;
    end else begin
      tick_sync <= {tick_sync[1:0], tick};
      ack_sync  <= {ack_sync[0], fired_sync};
      if (tick_sync[2] != tick_sync[1]) count <= '0;
      else if (count != 5'd31)          count <= count + 5'd1;
      if (count == 5'd31 && tick_sync[2] == tick_sync[1]) fired <= 1'b1;
      else if (ack_sync[1])                               fired <= 1'b0;
    end

endmodule
