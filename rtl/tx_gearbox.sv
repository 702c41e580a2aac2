// TX 16:8 gearbox
`timescale 1ps/1fs

module tx_gearbox #(
  parameter int LANES = 16
) (
  input  logic               clock_2g,
  input  logic               reset,
  input  logic               word_edge,
  input  logic [16*LANES-1:0] word,
  output logic [8*LANES-1:0]  lane_byte
);

  logic [8*LANES-1:0] upper;

  // Send the low byte from the word edge, the high byte from the middle edge
  always_ff @(posedge clock_2g or posedge reset) begin
    if (reset) begin
      lane_byte <= '0;
      upper <= '0;
    end else if (word_edge) begin
      for (int i = 0; i < LANES; i++) begin
        lane_byte[8*i +: 8] <= word[16*i +: 8];
        upper[8*i +: 8] <= word[16*i + 8 +: 8];
      end
    end else begin
      lane_byte <= upper;
    end
  end

endmodule
