// Signals and instance of the sixteen-lane model with the logic
  logic         reset = 0;
  logic [255:0] tx_user_data = '0;
  logic         tx_user_valid = 0;
  logic         tx_user_ready;
  logic [7:0]   tx_reg_address = '0, rx_reg_address = '0;
  logic         tx_reg_write = 0, rx_reg_write = 0;
  logic [31:0]  tx_reg_write_data = '0, rx_reg_write_data = '0, tx_reg_read_data, rx_reg_read_data;
  logic         tx_word_clock, rx_word_clock;
  logic         rx_idle_request = 0;
  logic [255:0] rx_user_data;
  logic         rx_user_valid, rx_link_active, rx_link_failed, rx_failed_slicer;
  logic [3:0]   rx_failed_lane;
  logic [111:0] rx_deskew_low, rx_deskew_high, rx_deskew_code, rx_even_code, rx_odd_code;
  logic [15:0]  tx_driver_high, tx_lane_clock_enable, rx_slicer_enable;

  coulane_model model (.*);
