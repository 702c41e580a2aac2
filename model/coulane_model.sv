// coulane model top
`timescale 1ps/1fs

module coulane_model (
  input  logic         reset,

  // TX user interface and registers
  input  logic [255:0] tx_user_data,
  input  logic         tx_user_valid,
  output logic         tx_user_ready,
  input  logic [7:0]   tx_reg_address,
  input  logic         tx_reg_write,
  input  logic [31:0]  tx_reg_write_data,
  output logic [31:0]  tx_reg_read_data,
  output logic         tx_word_clock,

  // RX user interface, status and registers
  input  logic         rx_idle_request,
  output logic [255:0] rx_user_data,
  output logic         rx_user_valid,
  output logic         rx_link_active,
  output logic         rx_link_failed,
  output logic [3:0]   rx_failed_lane,
  output logic         rx_failed_slicer,
  output logic [111:0] rx_deskew_low,
  output logic [111:0] rx_deskew_high,
  input  logic [7:0]   rx_reg_address,
  input  logic         rx_reg_write,
  input  logic [31:0]  rx_reg_write_data,
  output logic [31:0]  rx_reg_read_data,
  output logic         rx_word_clock,

  // analog observation
  output logic [111:0] rx_deskew_code,
  output logic [111:0] rx_even_code,
  output logic [111:0] rx_odd_code,
  output logic [15:0]  tx_driver_high,
  output logic [15:0]  tx_lane_clock_enable,
  output logic [15:0]  rx_slicer_enable
);
  logic         tx_clock_2g, rx_clock_2g;
  logic [127:0] tx_lane_byte, rx_lane_byte;
  logic [15:0]  rx_lane_clock_2g, rx_slip, rx_even_bit, rx_odd_bit;
  logic [7:0]   tx_sideband_in, tx_sideband_out, rx_sideband_in, rx_sideband_out;

  coulane_analog analog (
    .reset, .tx_word_clock, .tx_clock_2g, .tx_lane_byte, .tx_lane_clock_enable,
    .rx_word_clock, .rx_clock_2g, .rx_lane_clock_2g, .rx_lane_byte, .rx_slip,
    .rx_deskew_code, .rx_even_code, .rx_odd_code, .rx_slicer_enable,
    .tx_driver_high, .rx_even_bit, .rx_odd_bit);

  coulane_tx tx (
    .word_clock(tx_word_clock), .clock_2g(tx_clock_2g), .reset,
    .user_data(tx_user_data), .user_valid(tx_user_valid), .user_ready(tx_user_ready),
    .lane_byte(tx_lane_byte), .lane_clock_enable(tx_lane_clock_enable),
    .sideband_in(tx_sideband_in), .sideband_out(tx_sideband_out),
    .reg_address(tx_reg_address), .reg_write(tx_reg_write), .reg_write_data(tx_reg_write_data),
    .reg_read_data(tx_reg_read_data));

  coulane_rx rx (
    .word_clock(rx_word_clock), .clock_2g(rx_clock_2g), .lane_clock_2g(rx_lane_clock_2g), .reset,
    .lane_byte(rx_lane_byte), .slip(rx_slip), .deskew_code(rx_deskew_code),
    .even_code(rx_even_code), .odd_code(rx_odd_code), .slicer_enable(rx_slicer_enable),
    .idle_request(rx_idle_request), .user_data(rx_user_data), .user_valid(rx_user_valid),
    .link_active(rx_link_active), .link_failed(rx_link_failed), .failed_lane(rx_failed_lane),
    .failed_slicer(rx_failed_slicer), .deskew_low(rx_deskew_low), .deskew_high(rx_deskew_high),
    .sideband_in(rx_sideband_in), .sideband_out(rx_sideband_out),
    .reg_address(rx_reg_address), .reg_write(rx_reg_write), .reg_write_data(rx_reg_write_data),
    .reg_read_data(rx_reg_read_data));

  // sideband wires with their delays
  real to_tx_delay = 0.0, to_rx_delay = 0.0;
  initial begin
    void'($value$plusargs("sideband_to_tx_ps=%f", to_tx_delay));
    void'($value$plusargs("sideband_to_rx_ps=%f", to_rx_delay));
    if (to_tx_delay < 0.0 || to_rx_delay < 0.0) $fatal(1, "coulane_model: negative sideband delay");
  end

  // Queue every change with its due time, so the wire keeps each pulse whatever its delay.
  real        to_tx_due [$], to_rx_due [$];
  logic [7:0] to_tx_value [$], to_rx_value [$];
  event       to_tx_change, to_rx_change;
  initial tx_sideband_in = '0;
  initial rx_sideband_in = '0;

  always @(rx_sideband_out) begin
    to_tx_due.push_back($realtime + to_tx_delay);
    to_tx_value.push_back(rx_sideband_out);
    ->to_tx_change;
  end

  always @(tx_sideband_out) begin
    to_rx_due.push_back($realtime + to_rx_delay);
    to_rx_value.push_back(tx_sideband_out);
    ->to_rx_change;
  end

  initial forever begin
    if (to_tx_due.size() == 0) @(to_tx_change);
    if (to_tx_due[0] > $realtime) #(to_tx_due[0] - $realtime);
    tx_sideband_in = to_tx_value.pop_front();
    void'(to_tx_due.pop_front());
  end

  initial forever begin
    if (to_rx_due.size() == 0) @(to_rx_change);
    if (to_rx_due[0] > $realtime) #(to_rx_due[0] - $realtime);
    rx_sideband_in = to_rx_value.pop_front();
    void'(to_rx_due.pop_front());
  end
endmodule
