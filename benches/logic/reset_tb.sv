// coulane reset test for both halves
`timescale 1ps/1fs

module reset_tb;

  logic reset;
  logic word_clock;
  logic clock_2g;
  logic [15:0] lane_clock_2g;

  // TX pins
  logic [255:0] tx_user_data;
  logic tx_user_valid;
  logic tx_user_ready;
  logic [127:0] tx_lane_byte;
  logic [15:0] tx_lane_clock_enable;
  logic [7:0] tx_sideband_out;
  logic [31:0] tx_reg_read_data;

  // RX pins
  logic [127:0] rx_lane_byte;
  logic [15:0] rx_slip;
  logic [111:0] rx_deskew_code;
  logic [111:0] rx_even_code;
  logic [111:0] rx_odd_code;
  logic [15:0] rx_slicer_enable;
  logic [255:0] rx_user_data;
  logic rx_user_valid;
  logic rx_link_active;
  logic rx_link_failed;
  logic [3:0] rx_failed_lane;
  logic rx_failed_slicer;
  logic [111:0] rx_deskew_low;
  logic [111:0] rx_deskew_high;
  logic [7:0] rx_sideband_out;
  logic [31:0] rx_reg_read_data;

  coulane_tx tx (
    .word_clock(word_clock), .clock_2g(clock_2g), .reset(reset),
    .user_data(tx_user_data), .user_valid(tx_user_valid), .user_ready(tx_user_ready),
    .lane_byte(tx_lane_byte), .lane_clock_enable(tx_lane_clock_enable),
    .sideband_in(rx_sideband_out), .sideband_out(tx_sideband_out),
    .reg_address(8'h01), .reg_write(1'b0), .reg_write_data(32'd0), .reg_read_data(tx_reg_read_data));

  coulane_rx rx (
    .word_clock(word_clock), .clock_2g(clock_2g), .lane_clock_2g(lane_clock_2g), .reset(reset),
    .lane_byte(rx_lane_byte), .slip(rx_slip), .deskew_code(rx_deskew_code),
    .even_code(rx_even_code), .odd_code(rx_odd_code), .slicer_enable(rx_slicer_enable),
    .idle_request(1'b0), .user_data(rx_user_data), .user_valid(rx_user_valid),
    .link_active(rx_link_active), .link_failed(rx_link_failed), .failed_lane(rx_failed_lane),
    .failed_slicer(rx_failed_slicer), .deskew_low(rx_deskew_low), .deskew_high(rx_deskew_high),
    .sideband_in(tx_sideband_out), .sideband_out(rx_sideband_out),
    .reg_address(8'h01), .reg_write(1'b0), .reg_write_data(32'd0), .reg_read_data(rx_reg_read_data));

  // Run the clocks from the start, the lane clocks 180 ps late
  initial begin
    clock_2g = 1'b0;
    forever #250 clock_2g = ~clock_2g;
  end
  initial begin
    word_clock = 1'b0;
    forever #500 word_clock = ~word_clock;
  end
  initial begin
    lane_clock_2g = '0;
    #180;
    forever #250 lane_clock_2g = ~lane_clock_2g;
  end

  // Feed the TX byte stream back to the RX
  assign rx_lane_byte = tx_lane_byte;
  assign tx_user_data = {8{32'hA5C3_0F1E}};
  assign tx_user_valid = 1'b1;

  // Count every output that holds an unknown bit at some sampled edge
  int unknown_outputs = 0;
  bit [31:0] flagged = '0;
  task automatic check(input int index, input string name, input logic [255:0] value, input int width);
    for (int b = 0; b < width; b++) begin
      if ((value[b] === 1'bx || value[b] === 1'bz) && !flagged[index]) begin
        flagged[index] = 1'b1;
        unknown_outputs++;
        $display("unknown output %s bit %0d at %0t ps", name, b, $time);
      end
    end
  endtask

  initial begin
    reset = 1'b1;
    #10000;
    reset = 1'b0;
    $display("reset released at %0t ps", $time);
    repeat (200) begin
      @(negedge word_clock);
      check(0, "tx.user_ready", {255'd0, tx_user_ready}, 1);
      check(1, "tx.lane_byte", {128'd0, tx_lane_byte}, 128);
      check(2, "tx.lane_clock_enable", {240'd0, tx_lane_clock_enable}, 16);
      check(3, "tx.sideband_out", {248'd0, tx_sideband_out}, 8);
      check(4, "tx.reg_read_data", {224'd0, tx_reg_read_data}, 32);
      check(5, "rx.slip", {240'd0, rx_slip}, 16);
      check(6, "rx.deskew_code", {144'd0, rx_deskew_code}, 112);
      check(7, "rx.even_code", {144'd0, rx_even_code}, 112);
      check(8, "rx.odd_code", {144'd0, rx_odd_code}, 112);
      check(9, "rx.slicer_enable", {240'd0, rx_slicer_enable}, 16);
      check(10, "rx.user_data", rx_user_data, 256);
      check(11, "rx.user_valid", {255'd0, rx_user_valid}, 1);
      check(12, "rx.link_active", {255'd0, rx_link_active}, 1);
      check(13, "rx.link_failed", {255'd0, rx_link_failed}, 1);
      check(14, "rx.failed_lane", {252'd0, rx_failed_lane}, 4);
      check(15, "rx.failed_slicer", {255'd0, rx_failed_slicer}, 1);
      check(16, "rx.deskew_low", {144'd0, rx_deskew_low}, 112);
      check(17, "rx.deskew_high", {144'd0, rx_deskew_high}, 112);
      check(18, "rx.sideband_out", {248'd0, rx_sideband_out}, 8);
      check(19, "rx.reg_read_data", {224'd0, rx_reg_read_data}, 32);
    end
    $display("outputs checked = 20");
    $display("words checked = 200");
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
