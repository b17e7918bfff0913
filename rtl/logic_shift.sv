// Serial shift-in chain, its load strobe and the checked working registers.
`timescale 1ns/1ps
module logic_shift #(
  parameter int WIDTH = 21
) (
  input  logic       gclk,
  input  logic       rst_n,       // asynchronous, for the sclk and sload registers
  input  logic       rst_sync_n,  // for the gclk registers
  input  logic       sclk,
  input  logic       sdi,
  input  logic       sload,
  output logic [3:0] band_override,
  output logic       override_on,
  output logic [2:0] icp_trim,     // trim2 trim1 trim0
  output logic [2:0] out_select,   // sel6 sel3 sel2, one-hot
  output logic       out_on,
  output logic       monitor_on,
  output logic       hop_ok,
  output logic [1:0] window_scale, // search windows times 1, 2 or 4
  output logic [1:0] lock_tolerance,
  output logic [2:0] loss_tolerance,
  output logic       word_applied, // one gclk pulse
  output logic       word_error    // last word rejected
);

  // CHAIN AND BIT COUNT (sclk)
  logic [WIDTH-1:0] chain;
  logic [4:0]       bits;
  logic [1:0]       load_count, load_seen_sclk;

  always_ff @(posedge sclk or negedge rst_n)
    if (!rst_n) begin
      chain          <= '0;
      bits           <= '0;
      load_seen_sclk <= '0;
    end else begin
      chain <= {chain[WIDTH-2:0], sdi};
      // The first bit after a load starts a new word.
      if (load_seen_sclk != load_count) begin
        bits           <= 5'd1;
        load_seen_sclk <= load_count;
      end else if (bits != 5'd31) begin
        bits <= bits + 5'd1;
      end
    end

  // LOAD STROBE (sload)
  // sload is a clock here: the word and its bit count are caught while sclk is idle, and a
  // Gray-coded load count tells the gclk side that a new word waits.
  logic [WIDTH-1:0] word;
  logic [4:0]       word_bits;

  always_ff @(posedge sload or negedge rst_n)
    if (!rst_n) begin
      word       <= '0;
      word_bits  <= '0;
      load_count <= '0;
    end else begin
      word       <= chain;
      word_bits  <= bits;
      load_count <= {load_count[0], ~load_count[1]};
    end

  // LOAD SYNCHRONISER (gclk)
  logic [1:0] load_meta, load_sync, load_done;

  always_ff @(posedge gclk or negedge rst_sync_n)
    if (!rst_sync_n) {load_sync, load_meta} <= '0;
    else             {load_sync, load_meta} <= {load_meta, load_count};

  // WORD CHECK
  logic [3:0] w_band;
  logic       w_override, w_out_on, w_monitor, w_hop;
  logic [2:0] w_trim, w_select, w_loss;
  logic [1:0] w_scale, w_lock;
  logic       word_valid;

  assign {w_band, w_override, w_trim, w_select, w_out_on, w_monitor, w_hop, w_scale, w_lock,
          w_loss} = word;

  assign word_valid = word_bits == 5'(WIDTH)
                   && $countones(w_select) == 1
                   && w_scale != 2'd3
                   && w_lock != 2'd0
                   && w_loss > 3'(w_lock);

  // WORKING REGISTERS
  always_ff @(posedge gclk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      load_done      <= '0;
      band_override  <= 4'd0;
      override_on    <= 1'b0;
      icp_trim       <= 3'b100;
      out_select     <= 3'b010;
      out_on         <= 1'b1;
      monitor_on     <= 1'b0;
      hop_ok         <= 1'b0;
      window_scale   <= 2'd0;
      lock_tolerance <= 2'd1;
      loss_tolerance <= 3'd2;
      word_applied   <= 1'b0;
      word_error     <= 1'b0;
    end else begin
      word_applied <= 1'b0;
      if (load_sync != load_done) begin
        load_done <= load_sync;
        if (word_valid) begin
          band_override  <= w_band;
          override_on    <= w_override;
          icp_trim       <= w_trim;
          out_select     <= w_select;
          out_on         <= w_out_on;
          monitor_on     <= w_monitor;
          hop_ok         <= w_hop;
          window_scale   <= w_scale;
          lock_tolerance <= w_lock;
          loss_tolerance <= w_loss;
          word_applied   <= 1'b1;
          word_error     <= 1'b0;
        end else begin
          word_error <= 1'b1;
        end
      end
    end

endmodule
