// Locked PRBS checker for one slicer
`timescale 1ps/1fs

module prbs_checker (
  input  logic       clock,
  input  logic       reset,
  input  logic       unlock,
  input  logic       long_order,
  input  logic [7:0] bits,
  output logic       locked,
  output logic [3:0] errors
);

  import coulane_pkg::*;

  // A slicer's bits are every other bit of the stream, which is the same sequence
  // shifted, so the same polynomial checks them eight steps a word.
  logic [30:0] state;
  logic [38:0] predicted;
  logic [5:0] filled;
  logic [1:0] clean;
  logic state_zero;

  always_comb predicted = prbs_step8(state, long_order);
  assign state_zero = long_order ? (state == '0) : (state[6:0] == '0);

  // Lock on two clean words in a row, then run free and compare
  always_ff @(posedge clock or posedge reset) begin
    if (reset) begin
      state <= '0;
      filled <= '0;
      clean <= '0;
      locked <= 1'b0;
      errors <= '0;
    end else if (unlock) begin
      filled <= '0;
      clean <= '0;
      locked <= 1'b0;
      errors <= '0;
    end else if (locked) begin
      state <= predicted[38:8];
      errors <= ones8(predicted[7:0] ^ bits);
    end else begin
      errors <= '0;
      state <= shift_in(state, bits, long_order);
      if (filled < (long_order ? 6'd31 : 6'd7)) begin
        filled <= filled + 6'd8;
        clean <= '0;
      end else if (predicted[7:0] == bits && !state_zero) begin
        clean <= clean + 2'd1;
        if (clean == 2'd1) locked <= 1'b1;
      end else begin
        clean <= '0;
      end
    end
  end

  // Shift eight received bits into the state, first received deepest
  function automatic logic [30:0] shift_in(input logic [30:0] old, input logic [7:0] new_bits, input logic long);
    logic [30:0] result;
    result = old;
    for (int n = 0; n < 8; n++) result = {result[29:0], new_bits[n]};
    if (!long) result[30:7] = '0;
    return result;
  endfunction

endmodule
