// RX lane FIFO and 8:16 window
`timescale 1ps/1fs

module rx_lane_fifo (
  input  logic        lane_clock_2g,
  input  logic        lane_reset,
  input  logic [7:0]  lane_byte,
  input  logic        clock_2g,
  input  logic        reset,
  input  logic        middle,
  input  logic        restart,
  output logic [31:0] window,
  output logic        moved
);

  logic [7:0] entry0;
  logic [7:0] entry1;
  logic write_pointer;
  logic read_pointer;
  logic pointer_fall;
  logic pair_fall;
  logic pair_rise;
  logic [23:0] history;
  logic [7:0] read_byte;
  logic start_pointer;

  // Write on the lane clock
  always_ff @(posedge lane_clock_2g or posedge lane_reset) begin
    if (lane_reset) begin
      entry0 <= '0;
      entry1 <= '0;
      write_pointer <= 1'b0;
    end else begin
      if (write_pointer) entry1 <= lane_byte;
      else entry0 <= lane_byte;
      write_pointer <= ~write_pointer;
    end
  end

  // Sample the write pointer on both edges of the read clock.
  // These flops cross clock domains on purpose; only their phase is used, during training.
  always_ff @(negedge clock_2g or posedge reset) begin
    if (reset) pointer_fall <= 1'b0;
    else pointer_fall <= write_pointer;
  end

  // Choose the read pointer that puts 250 to 750 ps between write and read.
  // A write seen between the two samples was 0 to 250 ps before the rising edge.
  assign start_pointer = (pair_fall != pair_rise) ? pair_rise : ~pair_rise;
  assign read_byte = read_pointer ? entry1 : entry0;

  // Offer the byte being read with the three before it.
  // The word clock takes this window on its own edge, which coincides with a read; a window register
  // in the middle of the word would hold every word back half a word clock.
  assign window = {read_byte, history};

  // Read on the common clock, restarting in the middle of a word
  always_ff @(posedge clock_2g or posedge reset) begin
    if (reset) begin
      pair_fall <= 1'b0;
      pair_rise <= 1'b0;
      read_pointer <= 1'b0;
      history <= '0;
      moved <= 1'b0;
    end else begin
      pair_fall <= pointer_fall;
      pair_rise <= write_pointer;
      if (middle && restart) begin
        read_pointer <= start_pointer;
        if (start_pointer != ~read_pointer) moved <= ~moved;
      end else begin
        read_pointer <= ~read_pointer;
      end
      history <= {read_byte, history[23:8]};
    end
  end

endmodule
