// Sideband input synchroniser
`timescale 1ps/1fs

module sideband_sync (
  input  logic       clock,
  input  logic       reset,
  input  logic [7:0] sideband_in,
  output logic [7:0] sideband
);

  logic [7:0] first;

  // Pass every bit through two flops
  always_ff @(posedge clock or posedge reset) begin
    if (reset) begin
      first <= '0;
      sideband <= '0;
    end else begin
      first <= sideband_in;
      sideband <= first;
    end
  end

endmodule
