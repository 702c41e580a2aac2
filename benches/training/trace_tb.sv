// Bring-up trace of one lane
`timescale 1ps/1fs

module trace_tb;
`include "coulane_model_harness.svh"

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
