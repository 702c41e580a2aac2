// PRBS word generator
`timescale 1ps/1fs

module prbs_generator #(
  parameter logic [30:0] SEED = 31'd1
) (
  input  logic        clock,
  input  logic        reset,
  input  logic        advance,
  input  logic        long_order,
  output logic [15:0] word
);

  import coulane_pkg::*;

  logic [30:0] state7;
  logic [30:0] state31;
  logic [46:0] next7;
  logic [46:0] next31;

  always_comb begin
    next7 = prbs_step16(state7, 1'b0);
    next31 = prbs_step16(state31, 1'b1);
    word = long_order ? next31[15:0] : next7[15:0];
  end

  // Run both registers together
  always_ff @(posedge clock or posedge reset) begin
    if (reset) begin
      state7 <= {24'd0, SEED[6:0] == 7'd0 ? 7'd1 : SEED[6:0]};
      state31 <= SEED == 31'd0 ? 31'd1 : SEED;
    end else if (advance) begin
      state7 <= next7[46:16];
      state31 <= next31[46:16];
    end
  end

endmodule
