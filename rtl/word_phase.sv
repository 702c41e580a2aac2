// Word phase of the 2 GHz clock
`timescale 1ps/1fs

module word_phase (
  input  logic clock_2g,
  input  logic word_clock,
  input  logic reset,
  output logic middle
);

  // Sample the word clock on the falling edge, where it is never moving.
  // High means the next rising edge of clock_2g falls in the middle of the word.
  always_ff @(negedge clock_2g or posedge reset) begin
    if (reset) middle <= 1'b0;
    else middle <= word_clock;
  end

endmodule
