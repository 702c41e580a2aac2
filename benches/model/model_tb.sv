// Model testbench with the real logic
`timescale 1ps/1fs

module model_tb;
`include "coulane_model_harness.svh"

  // settings
  int  bringup_limit = 400000, data_words = 1000, idle_ns = 0, track_interval = 0, ramp_words = 0;
  int  late_limit_ps = 5000;
  real ramp_start_ps = 0.0, ramp_span_ps = 0.0;
  initial begin
    void'($value$plusargs("ramp_start_ps=%f", ramp_start_ps));
    void'($value$plusargs("ramp_span_ps=%f", ramp_span_ps));
    void'($value$plusargs("bringup_limit=%d", bringup_limit));
    void'($value$plusargs("data_words=%d", data_words));
    void'($value$plusargs("idle_ns=%d", idle_ns));
    void'($value$plusargs("track_interval=%d", track_interval));
    void'($value$plusargs("ramp_words=%d", ramp_words));
  end

  // random user words, offered every word clock
  logic [63:0] seed = 64'h0123_4567_89ab_cdef;
  function automatic logic [255:0] next_word();
    logic [255:0] word;
    for (int k = 0; k < 4; k++) begin
      seed = seed ^ (seed << 13);
      seed = seed ^ (seed >> 7);
      seed = seed ^ (seed << 17);
      word[64 * k +: 64] = seed;
    end
    return word;
  endfunction

  // scoreboard of accepted words
  bit offering = 0;
  int accepted, delivered, good, wrong, extra, pending, overdue, worst_latency_ps;
  model_scoreboard scoreboard (
    .tx_clock(tx_word_clock), .tx_data(tx_user_data), .tx_accept(tx_user_valid && tx_user_ready),
    .rx_clock(rx_word_clock), .rx_data(rx_user_data), .rx_valid(rx_user_valid),
    .accepted, .delivered, .good, .wrong, .extra, .pending, .overdue, .worst_latency_ps);

  always @(posedge tx_word_clock) begin
    if (offering && (!tx_user_valid || tx_user_ready)) tx_user_data <= next_word();
    tx_user_valid <= offering;
  end

  // RX word clocks
  int rx_words = 0;
  always @(posedge rx_word_clock) rx_words++;

  // Count every word clock in idle with a driver resting high.
  int idle_high = 0, idle_checked = 0;
  always @(posedge tx_word_clock)
    if (rx_idle_request && tx_lane_clock_enable == '0) begin
      idle_checked++;
      if (tx_driver_high != '0) idle_high++;
    end

  task automatic write_rx(input logic [7:0] address, input logic [31:0] data);
    @(negedge rx_word_clock);
    rx_reg_address = address;
    rx_reg_write_data = data;
    rx_reg_write = 1;
    @(negedge rx_word_clock);
    rx_reg_write = 0;
  endtask

  // A refined range may touch an end of the code range only where the line is too short for a whole eye:
  // where one fits, the part of an eye that an end cuts spans at most the line's span less one UI.
  function automatic bit wider_than_line_allows(int low, int high);
    real span = model.analog.deskew_delay(127, $realtime) - model.analog.deskew_delay(0, $realtime);
    real width = model.analog.deskew_delay(high, $realtime) - model.analog.deskew_delay(low, $realtime);
    return width > span - 62.5;
  endfunction

  // Check every refined range and code against the ends of its code range.
  task automatic check_codes(output int failures);
    failures = 0;
    for (int i = 0; i < 16; i++) begin
      int low = int'(rx_deskew_low[7 * i +: 7]), high = int'(rx_deskew_high[7 * i +: 7]);
      int code = int'(rx_deskew_code[7 * i +: 7]);
      int even = int'(rx_even_code[7 * i +: 7]), odd = int'(rx_odd_code[7 * i +: 7]);
      if ((low == 0 || high == 127) && !wider_than_line_allows(low, high) || code < low || code > high) begin
        $display("model_tb: lane %0d deskew range %0d to %0d, code %0d: clipped where an eye fits, or misses the code",
                 i, low, high, code);
        failures++;
      end
      if (even == 0 || even == 127 || odd == 0 || odd == 127) begin
        $display("model_tb: lane %0d references %0d and %0d at an end of the DAC", i, even, odd);
        failures++;
      end
    end
  endtask

  function automatic string codes_line(int lane);
    return $sformatf("deskew %0d even %0d odd %0d range %0d to %0d", rx_deskew_code[7 * lane +: 7],
                     rx_even_code[7 * lane +: 7], rx_odd_code[7 * lane +: 7], rx_deskew_low[7 * lane +: 7],
                     rx_deskew_high[7 * lane +: 7]);
  endfunction

  // Words are offered in every word clock from reset on; a phase waits for its count of accepted words.
  // Give up after four word clocks a word, so a link that stops accepting words ends the run as a failure.
  int stalled = 0;
  task automatic send_words(input int count);
    int start = accepted, waited = 0;
    while (accepted < start + count && waited < 4 * count + 1000) begin
      @(posedge rx_word_clock);
      waited++;
    end
    if (accepted < start + count) begin
      $display("model_tb: %0d of %0d words accepted in %0d word clocks", accepted - start, count, waited);
      stalled++;
    end
    repeat (12) @(posedge rx_word_clock);
  endtask

  initial begin
    int start_words, failures;
    failures = 0;

    // Raise reset after time 0, because Verilator sees no edge on a variable that starts high.
    #1 reset = 1;
    #5000 reset = 0;
    if (model.analog.ramp_refused) begin
      $display("model_tb: ramp_refused = 1");
      $display("model_tb: failures = 1");
      $display("model_tb: done");
      $finish;
    end
    offering = 1;
    start_words = rx_words;
    // Write the tracking interval once the RX word clock domain has left reset, or the write is lost.
    repeat (8) @(posedge rx_word_clock);
    if (track_interval > 0) write_rx(8'h04, {16'(track_interval), 16'd64});
    while (!rx_link_active && !rx_link_failed && rx_words - start_words < bringup_limit) @(posedge rx_word_clock);
    $display("model_tb: bringup_word_clocks = %0d", rx_words - start_words);
    if (!rx_link_active) begin
      $display("model_tb: bring-up ended %s (lane %0d slicer %0d)", rx_link_failed ? "in FAIL" : "by time-out",
               rx_failed_lane, rx_failed_slicer);
      rx_reg_address = 8'h01;
      repeat (3) @(posedge rx_word_clock);
      $display("model_tb: RX status register %h", rx_reg_read_data);
      $display("model_tb: link_failed = 1");
      $display("model_tb: failures = 1");
      $display("model_tb: done");
      $finish;
    end else begin
      run_active(failures);
    end
  end

  task automatic run_active(inout int failures);
    int wake_start, code_failures, changed, good_before;
    logic [111:0] deskew_before, even_before, odd_before;
    $display("model_tb: link_failed = 0");
    for (int i = 0; i < 16; i++) $display("model_tb: lane %0d %s", i, codes_line(i));
    check_codes(code_failures);

    // The logic must train before the ramp starts, and the run must outlast the ramp.
    if (ramp_words > 0 && $realtime > ramp_start_ps) begin
      $display("model_tb: ACTIVE at %.1f ns, after the ramp started", $realtime / 1000.0);
      failures++;
    end
    $display("model_tb: code_failures = %0d", code_failures);
    failures += code_failures;

    // user data, with the eye record running
    model.analog.eye_trigger = 1;
    send_words(data_words);

    // idle, then wake
    if (idle_ns > 0) begin
      deskew_before = rx_deskew_code;
      even_before = rx_even_code;
      odd_before = rx_odd_code;
      @(posedge rx_word_clock);
      rx_idle_request = 1;
      #(idle_ns * 1000.0);
      @(posedge rx_word_clock);
      rx_idle_request = 0;
      wake_start = rx_words;
      good_before = good;
      while (good == good_before && rx_words - wake_start < 2000) @(posedge rx_word_clock);
      $display("model_tb: wake_word_clocks = %0d", good > good_before ? rx_words - wake_start : -1);
      if (good == good_before) failures++;
      changed = 0;
      for (int i = 0; i < 16; i++) begin
        changed += int'(deskew_before[7 * i +: 7] != rx_deskew_code[7 * i +: 7]);
        changed += int'(even_before[7 * i +: 7] != rx_even_code[7 * i +: 7]);
        changed += int'(odd_before[7 * i +: 7] != rx_odd_code[7 * i +: 7]);
      end
      $display("model_tb: wake_codes_changed = %0d", changed);
      $display("model_tb: idle_checked_words = %0d", idle_checked);
      $display("model_tb: idle_driver_high_words = %0d", idle_high);
      if (idle_checked == 0 || idle_high > 0) failures++;
      send_words(data_words);
    end

    // long run for a parameter ramp
    if (ramp_words > 0) begin
      send_words(ramp_words);
      if ($realtime < ramp_start_ps + ramp_span_ps) begin
        $display("model_tb: the run ended at %.1f ns, before the ramp did", $realtime / 1000.0);
        failures++;
      end
    end

    // A word still queued 8 word clocks after its acceptance counts as lost.
    repeat (10) @(posedge rx_word_clock);
    $display("model_tb: accepted_words = %0d", accepted);
    $display("model_tb: delivered_words = %0d", delivered);
    $display("model_tb: wrong_words = %0d", wrong);
    $display("model_tb: lost_words = %0d", overdue);
    $display("model_tb: extra_words = %0d", extra);
    $display("model_tb: latency_word_clocks = %.3f", worst_latency_ps / 1000.0);
    $display("model_tb: lane 7 %s", codes_line(7));

    // tracking slots and the slots that moved a lane to the neighbouring eye
    rx_reg_address = 8'h06;
    repeat (3) @(posedge rx_word_clock);
    $display("model_tb: wraps = %0d", rx_reg_read_data[15:0]);
    rx_reg_address = 8'h01;
    repeat (3) @(posedge rx_word_clock);
    $display("model_tb: slots = %0d", rx_reg_read_data[31:16]);
    $display("model_tb: link_active_end = %0d", rx_link_active);
    $display("model_tb: stalled_phases = %0d", stalled);
    failures += wrong + overdue + extra + stalled + int'(worst_latency_ps > late_limit_ps) + int'(delivered == 0);
    $display("model_tb: failures = %0d", failures);
    $display("model_tb: done");
    $finish;
  endtask
endmodule
