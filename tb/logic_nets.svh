// The logic's ports as nets of a bench, for fumarole_logic dut (.*).
  logic rst_n, stby = 1'b0, sclk = 1'b0, sdi = 1'b0, sload = 1'b0;
  logic lock, recal, cal_fail, word_error;
  logic clk_q, fb, fbh, fbq, lo, hi;
  logic b0, b1, b2, b3, sel2, sel3, sel6, trim0, trim1, trim2;
  logic en_bias, en_vco, en_div, en_div3, en_div6, en_out, en_cp, en_vwin, en_mon;
  logic preset, divrst, fbgate;
