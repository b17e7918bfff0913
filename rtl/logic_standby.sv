// Standby controller: reset and stby synchronisers and the clock gate of the rest of the logic.
`timescale 1ns/1ps
module logic_standby (
  input  logic clk_q,
  input  logic rst_n,
  input  logic stby,
  input  logic sleep_ready,   // sequencer parked in its sleep state
  output logic rst_sync_n,
  output logic stby_req,
  output logic gclk
);

  // RESET SYNCHRONISER
  logic rst_meta;

  always_ff @(posedge clk_q or negedge rst_n)
    if (!rst_n) {rst_sync_n, rst_meta} <= 2'b00;
    else        {rst_sync_n, rst_meta} <= {rst_meta, 1'b1};

  // WAKE SYNCHRONISER
  logic stby_meta;

  always_ff @(posedge clk_q or negedge rst_n)
    if (!rst_n) {stby_req, stby_meta} <= 2'b00;
    else        {stby_req, stby_meta} <= {stby_meta, stby};

  // CLOCK GATE
  // The gate closes only once the sequencer has parked, so the gated registers stop in a state
  // that the wake sequence starts from.
  logic clock_on;

  always_ff @(posedge clk_q or negedge rst_n)
    if (!rst_n) clock_on <= 1'b1;
    else        clock_on <= !(stby_req && sleep_ready);

  sg13g2_lgcp_1 gate (.GCLK(gclk), .CLK(clk_q), .GATE(clock_on));

endmodule
