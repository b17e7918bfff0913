// Behavioural model of the kit's clock gate (latch open while CLK is low) for Icarus.
`timescale 1ns/1ps
module sg13g2_lgcp_1 (GCLK, CLK, GATE);
  output GCLK;
  input  CLK, GATE;
  reg enable_latched;

  always @(CLK or GATE)
    if (!CLK) enable_latched <= GATE;

  assign GCLK = CLK & enable_latched;
endmodule
