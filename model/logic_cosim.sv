// The logic as one d_cosim instance of the model: one input vector from the core, one output vector to it.
`timescale 1ns/1ps
module fumarole_logic_cosim (
  input  logic [6:0]  core_in,    // rst_n clk_q fb fbh fbq lo hi
  output logic [14:0] core_out    // b0 b1 b2 b3 en_bias en_vco en_div en_cp en_vwin preset divrst fbgate lock recal cal_fail
);

  logic rst_n, clk_q, fb, fbh, fbq, lo, hi;
  logic lock, recal, cal_fail, word_error;
  logic b0, b1, b2, b3, sel2, sel3, sel6, trim0, trim1, trim2;
  logic en_bias, en_vco, en_div, en_div3, en_div6, en_out, en_cp, en_vwin, en_mon;
  logic preset, divrst, fbgate;

  // d_cosim takes a vector's most significant bit first, so each list reads in the deck's order.
  assign {rst_n, clk_q, fb, fbh, fbq, lo, hi} = core_in;
  assign core_out = {b0, b1, b2, b3, en_bias, en_vco, en_div, en_cp, en_vwin, preset, divrst, fbgate,
                     lock, recal, cal_fail};

  // The shift chain stays idle at its reset word.
  fumarole_logic logic_core (
    .rst_n, .stby(1'b0), .sclk(1'b0), .sdi(1'b0), .sload(1'b0),
    .lock, .recal, .cal_fail, .word_error,
    .clk_q, .fb, .fbh, .fbq, .lo, .hi,
    .b0, .b1, .b2, .b3, .sel2, .sel3, .sel6, .trim0, .trim1, .trim2,
    .en_bias, .en_vco, .en_div, .en_div3, .en_div6, .en_out, .en_cp, .en_vwin, .en_mon,
    .preset, .divrst, .fbgate
  );

endmodule
