// coulane logic testbench around the model
`timescale 1ps/1fs

module logic_tb;

  // Model pins
  logic         reset;
  logic [255:0] tx_user_data;
  logic         tx_user_valid;
  logic         tx_user_ready;
  logic [7:0]   tx_reg_address;
  logic         tx_reg_write;
  logic [31:0]  tx_reg_write_data;
  logic [31:0]  tx_reg_read_data;
  logic         tx_word_clock;
  logic         rx_idle_request;
  logic [255:0] rx_user_data;
  logic         rx_user_valid;
  logic         rx_link_active;
  logic         rx_link_failed;
  logic [3:0]   rx_failed_lane;
  logic         rx_failed_slicer;
  logic [111:0] rx_deskew_low;
  logic [111:0] rx_deskew_high;
  logic [7:0]   rx_reg_address;
  logic         rx_reg_write;
  logic [31:0]  rx_reg_write_data;
  logic [31:0]  rx_reg_read_data;
  logic         rx_word_clock;
  logic [111:0] rx_deskew_code;
  logic [111:0] rx_even_code;
  logic [111:0] rx_odd_code;
  logic [15:0]  tx_driver_high;
  logic [15:0]  tx_lane_clock_enable;
  logic [15:0]  rx_slicer_enable;

  coulane_model model (.*);

  // Case settings
  string mode;
  int bring_up_limit = 40000;
  int data_words = 400;
  int prbs_words = 400;
  int idle_ns = 10000;
  int expect_lane = -1;
  int expect_slicer = -1;
  int track_interval = 0;

  // Results
  int failures = 0;
  int data_checked = 0;
  int data_errors = 0;
  int prbs_errors = 0;
  int idle_resume_errors = 0;
  int codes_changed = 0;
  int driver_high_in_idle = 0;
  int wake_words = -1;
  int bring_up_words = -1;
  int flagged = 0;
  int deskew_jumps = 0;
  int slots = 0;
  int wraps = 0;

  // Count a failed check
  task automatic fail(input string what);
    failures++;
    $display("check failed: %s", what);
  endtask

  // Register access on the RX bus
  task automatic rx_write(input logic [7:0] address, input logic [31:0] value);
    @(posedge rx_word_clock);
    rx_reg_address <= address;
    rx_reg_write_data <= value;
    rx_reg_write <= 1'b1;
    @(posedge rx_word_clock);
    rx_reg_write <= 1'b0;
  endtask

  task automatic rx_read(input logic [7:0] address, output logic [31:0] value);
    @(posedge rx_word_clock);
    rx_reg_address <= address;
    @(posedge rx_word_clock);
    @(posedge rx_word_clock);
    value = rx_reg_read_data;
  endtask

  // Offer a new random word in every TX word clock and remember the accepted ones
  logic [255:0] sent [$];
  realtime sent_time [$];
  realtime latency_max = 0;
  logic [31:0] random_state = 32'h1234_5678;
  function automatic logic [31:0] next_random(input logic [31:0] value);
    logic [31:0] x = value;
    x ^= x << 13;
    x ^= x >> 17;
    x ^= x << 5;
    return x;
  endfunction
  always @(posedge tx_word_clock) begin
    if (!reset) begin
      if (tx_user_valid && tx_user_ready) begin
        sent.push_back(tx_user_data);
        sent_time.push_back($realtime);
      end
      for (int i = 0; i < 8; i++) begin
        random_state = next_random(random_state);
        tx_user_data[32*i +: 32] <= random_state;
      end
    end
  end

  // Compare every delivered word with the next one accepted
  always @(posedge rx_word_clock) begin
    if (!reset && rx_user_valid) begin
      if (sent.size() == 0) begin
        data_errors++;
      end else begin
        if (sent[0] !== rx_user_data) data_errors++;
        if ($realtime - sent_time[0] > latency_max) latency_max = $realtime - sent_time[0];
        void'(sent.pop_front());
        void'(sent_time.pop_front());
      end
      data_checked++;
    end
  end

  // Check the one-step rule of every deskew code from outside
  logic [111:0] last_deskew;
  logic deskew_seen = 1'b0;
  always @(posedge rx_word_clock) begin
    if (!reset && deskew_seen) begin
      for (int i = 0; i < 16; i++) begin
        int change;
        change = int'(rx_deskew_code[7*i +: 7]) - int'(last_deskew[7*i +: 7]);
        if (change > 1 || change < -1) deskew_jumps++;
      end
    end
    last_deskew <= rx_deskew_code;
    deskew_seen <= !reset;
  end

  // Record the write-to-read spacing that each FIFO restart replaced, and check the one it chose
  int restarts = 0;
  int restarts_short = 0;
  int restarts_moved = 0;
  int restarts_unsafe = 0;
  for (genvar i = 0; i < 16; i++) begin : spacing
    realtime written [2];
    logic chosen = 1'b0;
    always @(posedge model.rx_lane_clock_2g[i]) written[model.rx.lane[i].block.fifo.write_pointer] = $realtime;
    always @(posedge model.rx.clock_2g) begin
      realtime spacing;
      spacing = $realtime - written[model.rx.lane[i].block.fifo.read_pointer];

      // Check the first read from the chosen entry. A write within a sampling flop's setup or hold time of a
      // read-clock edge may be seen on either side of it, so 25 ps beyond each bound (DFFHQNx1 setup and hold
      // in the kit's slow library) is still the design's choice. A spacing over 1000 ps means the lane clock
      // had stopped, so it is not judged.
      if (chosen && spacing >= 0 && spacing <= 1000 && (spacing < 225 || spacing > 775)) begin
        restarts_unsafe++;
        if (restarts_unsafe <= 4)
          $display("lane %0d: FIFO restart chose a read %0.1f ps after its write at %0.1f ns", i, spacing,
                   $realtime / 1000.0);
      end
      chosen = 1'b0;

      if (!reset && model.rx.middle && model.rx.lane[i].block.restart) begin
        restarts++;
        if (spacing >= 0 && spacing < 250) restarts_short++;
        if (model.rx.lane[i].block.fifo.start_pointer != !model.rx.lane[i].block.fifo.read_pointer) restarts_moved++;
        chosen = 1'b1;
      end
    end
  end

  // Wait for delivered words
  // Report every tracking slot that wraps, and a FAIL in ACTIVE
  always @(model.rx.common.sequencer.wraps) if (!reset) $display("slot wrap %0d at %0.1f ns", model.rx.common.sequencer.wraps, $realtime / 1000.0);
  always @(posedge rx_link_failed) $display("link failed at %0.1f ns, cause %0d", $realtime / 1000.0, model.rx.common.sequencer.fail_cause);

  task automatic wait_data(input int words, input int limit);
    int start;
    int waited;
    start = data_checked;
    waited = 0;
    while (data_checked < start + words && waited < limit && !rx_link_failed) begin
      @(posedge rx_word_clock);
      waited++;
    end
    if (data_checked < start + words) fail($sformatf("only %0d of %0d data words delivered", data_checked - start, words));
  endtask

  // Run a PRBS test pattern and sum the slicer error counts
  task automatic prbs_test(input int pattern);
    logic [31:0] value;
    rx_write(8'h00, 32'(pattern << 1));
    repeat (prbs_words) @(posedge rx_word_clock);
    for (int i = 0; i < 16; i++) begin
      rx_read(8'h20 + 8'(i), value);
      prbs_errors += int'(value[15:0]) + int'(value[31:16]);
    end
    rx_read(8'h01, value);
    if (value[4:0] != 5'd21) fail($sformatf("PRBS%0d test not running, state %0d", pattern == 1 ? 7 : 31, value[4:0]));
    rx_write(8'h00, 32'd0);
    wait_data(100, 2000);
  endtask

  // Wait for bring-up to end
  task automatic bring_up();
    int waited;
    logic [31:0] value;
    waited = 0;
    while (!rx_link_active && !rx_link_failed && waited < bring_up_limit) begin
      @(posedge rx_word_clock);
      waited++;
    end
    rx_read(8'h05, value);
    bring_up_words = int'(value);
    rx_read(8'h01, value);
    $display("bring-up ended after %0d word clocks: active %0d failed %0d state %0d cause %0d lane %0d slicer %0d",
             bring_up_words, rx_link_active, rx_link_failed, value[4:0], value[15:12], rx_failed_lane, rx_failed_slicer);
    for (int i = 0; i < 16; i++) begin
      logic [31:0] codes;
      logic [31:0] range;
      rx_read(8'h10 + 8'(i), codes);
      rx_read(8'h30 + 8'(i), range);
      $display("lane %0d: deskew %0d even %0d odd %0d phase %0d slips %0d delay %0d range %0d to %0d offset %0d",
               i, codes[6:0], codes[14:8], codes[22:16], codes[26:24], codes[28:27], codes[29], range[6:0],
               range[14:8], range[20:16]);
    end
  endtask

  initial begin
    logic [111:0] deskew_before;
    logic [111:0] even_before;
    logic [111:0] odd_before;
    int start;
    int waited;

    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "logic_tb: no +mode=");
    void'($value$plusargs("data_words=%d", data_words));
    void'($value$plusargs("expect_lane=%d", expect_lane));
    void'($value$plusargs("expect_slicer=%d", expect_slicer));
    void'($value$plusargs("idle_ns=%d", idle_ns));
    void'($value$plusargs("track_interval=%d", track_interval));
    void'($value$plusargs("bring_up_limit=%d", bring_up_limit));

    reset = 1'b1;
    tx_user_valid = 1'b0;
    tx_user_data = '0;
    tx_reg_address = '0;
    tx_reg_write = 1'b0;
    tx_reg_write_data = '0;
    rx_idle_request = 1'b0;
    rx_reg_address = '0;
    rx_reg_write = 1'b0;
    rx_reg_write_data = '0;
    #20000;
    reset = 1'b0;
    tx_user_valid = 1'b1;
    repeat (8) @(posedge rx_word_clock);
    if (track_interval != 0) rx_write(8'h04, {16'(track_interval), 16'd64});

    bring_up();

    // Expect the flagged failure where calibration cannot succeed
    if (mode == "fail") begin
      if (!rx_link_failed) fail("calibration that cannot succeed did not end in FAIL");
      else if (int'(rx_failed_lane) != expect_lane || int'(rx_failed_slicer) != expect_slicer)
        fail($sformatf("flagged lane %0d slicer %0d, expected lane %0d slicer %0d",
                       rx_failed_lane, rx_failed_slicer, expect_lane, expect_slicer));
      else flagged = 1;
    end else begin
      if (!rx_link_active) fail("link did not come up");
      else begin
        // A range may touch an end only where the line is too short for a whole eye: where one fits, the
        // part of an eye that an end cuts spans at most the line's span less one UI.
        for (int i = 0; i < 16; i++) begin
          int low, high;
          real span, width;
          low = int'(rx_deskew_low[7*i +: 7]);
          high = int'(rx_deskew_high[7*i +: 7]);
          span = model.analog.deskew_delay(127, $realtime) - model.analog.deskew_delay(0, $realtime);
          width = model.analog.deskew_delay(high, $realtime) - model.analog.deskew_delay(low, $realtime);
          if ((low == 0 || high == 127) && width <= span - 62.5)
            fail($sformatf("lane %0d deskew range %0d to %0d touches an end where a whole eye fits", i, low, high));
        end

        // Check data words, then both PRBS patterns, then data again
        wait_data(data_words, 20 * data_words);
        if (mode == "full") begin
          prbs_test(1);
          prbs_test(2);
          if (prbs_errors != 0) fail($sformatf("%0d PRBS errors", prbs_errors));
        end

        // Idle, then wake, with the codes compared
        if (mode == "idle") begin
          deskew_before = rx_deskew_code;
          even_before = rx_even_code;
          odd_before = rx_odd_code;
          rx_idle_request = 1'b1;
          #(idle_ns * 1000);
          if (tx_lane_clock_enable != 0) fail("lane clocks not gated in idle");
          if (rx_slicer_enable != 0) fail("slicers not disabled in idle");
          for (int i = 0; i < 16; i++) if (tx_driver_high[i]) driver_high_in_idle++;
          if (driver_high_in_idle != 0) fail($sformatf("%0d drivers rest high in idle", driver_high_in_idle));
          start = data_checked;
          rx_idle_request = 1'b0;
          waited = 0;
          while (data_checked == start && waited < 1000) begin
            @(posedge rx_word_clock);
            waited++;
          end
          wake_words = waited;
          idle_resume_errors = data_errors;
          wait_data(data_words, 20 * data_words);
          for (int i = 0; i < 112; i++) begin
            if (rx_deskew_code[i] !== deskew_before[i] || rx_even_code[i] !== even_before[i] ||
                rx_odd_code[i] !== odd_before[i]) codes_changed++;
          end
          idle_resume_errors = data_errors - idle_resume_errors + codes_changed;
          if (data_checked == start) idle_resume_errors++;
          if (idle_resume_errors != 0) fail($sformatf("%0d errors after idle and resume", idle_resume_errors));
        end
        if (data_errors != 0) fail($sformatf("%0d of %0d data words wrong", data_errors, data_checked));
      end
    end
    begin
      logic [31:0] status;
      rx_read(8'h01, status);
      slots = int'(status[31:16]);
      rx_read(8'h06, status);
      wraps = int'(status[15:0]);
    end
    if (deskew_jumps != 0) fail($sformatf("%0d deskew code jumps", deskew_jumps));
    if (restarts_unsafe != 0) fail($sformatf("%0d FIFO restarts chose a read outside 225 to 775 ps", restarts_unsafe));

    $display("result mode %s failures %0d bring_up_words %0d data_words %0d data_errors %0d prbs_errors %0d flagged %0d idle_resume_errors %0d wake_words %0d restarts %0d restarts_short %0d restarts_moved %0d restarts_unsafe %0d slots %0d wraps %0d latency_ps %0d",
             mode, failures, bring_up_words, data_checked, data_errors, prbs_errors, flagged, idle_resume_errors, wake_words,
             restarts, restarts_short, restarts_moved, restarts_unsafe, slots, wraps, int'(latency_max));
    $finish;
  end

endmodule
