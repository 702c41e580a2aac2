// Reset synchroniser
`timescale 1ps/1fs

module reset_sync (
  input  logic clock,
  input  logic reset_in,
  output logic reset_out
);

  logic stage;

  // Assert at once, release two clocks later
  always_ff @(posedge clock or posedge reset_in) begin
    if (reset_in) begin
      stage <= 1'b1;
      reset_out <= 1'b1;
    end else begin
      stage <= 1'b0;
      reset_out <= stage;
    end
  end

endmodule
