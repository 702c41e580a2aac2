// Bring-up trace of one lane
`timescale 1ps/1fs

module trace_tb;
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

  int lane = 7, limit = 20000, words = 0, file;
  string path = "trace.txt";

  initial begin
    void'($value$plusargs("lane=%d", lane));
    void'($value$plusargs("limit=%d", limit));
    void'($value$plusargs("trace=%s", path));
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "trace_tb: cannot write %s", path);
    $fwrite(file, "word deskew even odd\n");

    // Raise reset after time 0, because Verilator sees no edge on a variable that starts high.
    #1 reset = 1;
    #5000 reset = 0;
  end

  // write the lane's codes at every RX word clock until the link is up or has failed
  always @(posedge rx_word_clock) begin
    if (!reset) begin
      $fwrite(file, "%0d %0d %0d %0d\n", words, rx_deskew_code[7 * lane +: 7], rx_even_code[7 * lane +: 7],
              rx_odd_code[7 * lane +: 7]);
      words <= words + 1;
      if (rx_link_active || rx_link_failed || words >= limit) begin
        $fclose(file);
        $display("trace_tb: %s after %0d word clocks", rx_link_active ? "active" : "not active", words);
        $display("trace_tb: done");
        $finish;
      end
    end
  end
endmodule
