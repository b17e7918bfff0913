// Reset test: every output of the logic is known after rst_n is asserted and released.
module reset_tb;

  `include "logic_nets.svh"

  fumarole_logic dut (.*);

  core_model core (
    .band({b3, b2, b1, b0}), .en_bias, .en_vco, .en_div, .en_cp, .en_vwin, .preset, .divrst,
    .fbgate, .clk_q, .fb, .fbh, .fbq, .lo, .hi
  );

  int failures = 0;

  task automatic check_outputs(input string when);
    logic [27:0] outputs;
    outputs = {lock, recal, cal_fail, word_error, b0, b1, b2, b3, sel2, sel3, sel6, trim0, trim1,
               trim2, en_bias, en_vco, en_div, en_div3, en_div6, en_out, en_cp, en_vwin, en_mon,
               preset, divrst, fbgate, 2'b00};
    if ($isunknown(outputs)) begin
      failures++;
      $display("  FAIL  unknown output %s: %b", when, outputs);
    end else begin
      $display("  pass  every output known %s", when);
    end
  endtask

  // The core model holds fb high while its dividers are in reset, as the fb stage's qb does, so
  // fbgate's latch, open only while fb is low, can't take a level from fb then.
  task automatic check_gate(input string when);
    if (core.divrst_q !== 1'b1 || fb !== 1'b1) begin
      failures++;
      $display("  FAIL  dividers not in reset with fb high %s (divrst_q %b, fb %b)", when,
               core.divrst_q, fb);
    end else if (fbgate !== 1'b1) begin
      failures++;
      $display("  FAIL  fbgate %b with the dividers in reset and fb high %s", fbgate, when);
    end else begin
      $display("  pass  fbgate high with the dividers in reset and fb high %s", when);
    end
  endtask

  initial begin
    $display("case reset");
    #10 rst_n = 1'b0;
    #5 check_outputs("with rst_n asserted");
    check_gate("with rst_n asserted");
    #195 rst_n = 1'b1;
    #1 check_outputs("at the release");
    check_gate("at the release");
    #100 check_outputs("0.1 us after the release");
    check_gate("0.1 us after the release");
    #200 check_outputs("0.3 us after the release");
    #5us check_outputs("5 us after the release");
    #15us rst_n = 1'b0;
    #50 check_outputs("with rst_n asserted mid-search");
    check_gate("with rst_n asserted mid-search");
    if (en_bias || en_vco || en_cp || !divrst) begin
      failures++;
      $display("  FAIL  core not off in reset");
    end else $display("  pass  core off in reset");
    #100 rst_n = 1'b1;
    #1us check_outputs("1 us after the second release");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
