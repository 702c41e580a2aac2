// coulane shared constants
`timescale 1ps/1fs

// Not every module uses every constant
/* verilator lint_off UNUSEDPARAM */
package coulane_pkg;

  localparam int LANES = 16;

  // Pattern codes carried on the sideband
  localparam logic [2:0] PATTERN_DATA = 3'd0;
  localparam logic [2:0] PATTERN_PRBS7 = 3'd1;
  localparam logic [2:0] PATTERN_PRBS31 = 3'd2;
  localparam logic [2:0] PATTERN_FRAMING = 3'd3;
  localparam logic [2:0] PATTERN_MARKER = 3'd4;
  localparam logic [2:0] PATTERN_ZEROS = 3'd5;

  // Special words
  localparam logic [15:0] FRAMING_WORD = 16'h00FF;
  localparam logic [15:0] MARKER_WORD = 16'h5CA3;

  // Sideband bits, RX to TX
  localparam int SIDEBAND_PATTERN = 0;  // three bits
  localparam int SIDEBAND_IDLE = 3;
  localparam int SIDEBAND_SLOT = 4;
  localparam int SIDEBAND_REQUEST = 7;

  // Sideband bits, TX to RX
  localparam int SIDEBAND_ACKNOWLEDGE = 0;
  localparam int SIDEBAND_GATED = 1;

  // Advance a PRBS7 (x^7+x^6+1) or PRBS31 (x^31+x^28+1) register by eight steps.
  // Bit j of the state holds the bit sent j + 1 steps ago; bit 0 of the result is sent first.
  function automatic logic [38:0] prbs_step8(input logic [30:0] state, input logic long_order);
    logic [30:0] next_state;
    logic [7:0] bits;
    logic new_bit;
    next_state = state;
    for (int n = 0; n < 8; n++) begin
      new_bit = long_order ? (next_state[30] ^ next_state[27]) : (next_state[6] ^ next_state[5]);
      next_state = {next_state[29:0], new_bit};
      if (!long_order) next_state[30:7] = '0;
      bits[n] = new_bit;
    end
    return {next_state, bits};
  endfunction

  // Advance by sixteen steps
  function automatic logic [46:0] prbs_step16(input logic [30:0] state, input logic long_order);
    logic [38:0] first;
    logic [38:0] second;
    first = prbs_step8(state, long_order);
    second = prbs_step8(first[38:8], long_order);
    return {second[38:8], second[7:0], first[7:0]};
  endfunction

  // Count ones in a byte
  function automatic logic [3:0] ones8(input logic [7:0] bits);
    logic [3:0] count;
    count = '0;
    for (int n = 0; n < 8; n++) count = count + {3'd0, bits[n]};
    return count;
  endfunction

endpackage
/* verilator lint_on UNUSEDPARAM */
