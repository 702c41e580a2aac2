// coulane TX half
`timescale 1ps/1fs

module coulane_tx (
  input  logic         word_clock,
  input  logic         clock_2g,
  input  logic         reset,
  input  logic [255:0] user_data,
  input  logic         user_valid,
  output logic         user_ready,
  output logic [127:0] lane_byte,
  output logic [15:0]  lane_clock_enable,
  input  logic [7:0]   sideband_in,
  output logic [7:0]   sideband_out,
  input  logic [7:0]   reg_address,
  input  logic         reg_write,
  input  logic [31:0]  reg_write_data,
  output logic [31:0]  reg_read_data
);

  logic word_reset;
  logic fast_reset;
  logic middle;
  logic word_edge;
  logic [7:0] sideband;
  logic [255:0] word;
  logic [7:0] flush_words;
  logic [7:0] wake_words;
  logic [2:0] pattern;
  logic [2:0] state_code;
  logic [31:0] accepted_words;

  // Release reset in each clock domain
  reset_sync word_reset_sync (.clock(word_clock), .reset_in(reset), .reset_out(word_reset));
  reset_sync fast_reset_sync (.clock(clock_2g), .reset_in(reset), .reset_out(fast_reset));

  // Synchronise the sideband
  sideband_sync receiver (.clock(word_clock), .reset(word_reset), .sideband_in(sideband_in), .sideband(sideband));

  tx_control control (
    .*,
    .reset(word_reset)
  );

  // Split each word into two bytes at 2 GHz
  word_phase phase (.clock_2g(clock_2g), .word_clock(word_clock), .reset(fast_reset), .middle(middle));

  // Register the load strobe on the rising edge from the previous cycle's middle flag, which is the
  // inverse of the current one. The gearbox's 256 enables then get a whole 2 GHz period instead of
  // the half after the falling-edge sample.
  always_ff @(posedge clock_2g or posedge fast_reset) begin
    if (fast_reset) word_edge <= 1'b1;
    else word_edge <= middle;
  end
  tx_gearbox gearbox (.clock_2g(clock_2g), .reset(fast_reset), .word_edge(word_edge), .word(word), .lane_byte(lane_byte));

  tx_registers registers (
    .*,
    .reset(word_reset),
    .gated(sideband_out[1]),
    .sideband_in(sideband)
  );

endmodule
