// Analog model testbench with fixed codes
`timescale 1ps/1fs

module analog_tb;
  logic         reset = 0;
  logic         tx_word_clock, tx_clock_2g, rx_word_clock, rx_clock_2g;
  logic [127:0] tx_lane_byte = '0;
  logic [15:0]  tx_lane_clock_enable = '1;
  logic [15:0]  rx_lane_clock_2g, rx_slip = '0, rx_slicer_enable = '1, tx_driver_high, even_bit, odd_bit;
  logic [127:0] rx_lane_byte;
  logic [111:0] deskew_code, even_code, odd_code;

  coulane_analog analog (
    .reset, .tx_word_clock, .tx_clock_2g, .tx_lane_byte, .tx_lane_clock_enable, .rx_word_clock, .rx_clock_2g,
    .rx_lane_clock_2g, .rx_lane_byte, .rx_slip, .rx_deskew_code(deskew_code), .rx_even_code(even_code),
    .rx_odd_code(odd_code), .rx_slicer_enable, .tx_driver_high, .rx_even_bit(even_bit), .rx_odd_bit(odd_bit));

  // fixed codes from plusargs
  int deskew = 64, even = 40, odd = 40, words = 200, idle_words = 0, check_from = 20, even_step = -1, step_words = 0;
  initial begin
    void'($value$plusargs("even_step=%d", even_step));
    void'($value$plusargs("step_words=%d", step_words));
    void'($value$plusargs("deskew=%d", deskew));
    void'($value$plusargs("even=%d", even));
    void'($value$plusargs("odd=%d", odd));
    void'($value$plusargs("words=%d", words));
    void'($value$plusargs("idle_words=%d", idle_words));
    for (int i = 0; i < 16; i++) begin
      deskew_code[7 * i +: 7] = 7'(deskew);
      even_code[7 * i +: 7] = 7'(even);
      odd_code[7 * i +: 7] = 7'(odd);
    end
  end

  // PRBS7 on every lane, each from its own seed, launched on the TX 2 GHz clock
  logic [6:0] state [16];
  initial for (int i = 0; i < 16; i++) state[i] = 7'(i * 9 + 1);
  int tx_words = 0;
  always @(posedge tx_clock_2g) begin
    tx_words++;
    for (int i = 0; i < 16; i++)
      for (int j = 0; j < 8; j++) begin
        tx_lane_byte[8 * i + j] <= state[i][6] & tx_lane_clock_enable[i];
        state[i] = {state[i][5:0], state[i][6] ^ state[i][5]};
      end
  end

  // idle gating in the middle of the run, sending zeros first
  initial begin
    if (idle_words > 0) begin
      wait (tx_words == words / 3);
      @(posedge tx_clock_2g);
      tx_lane_clock_enable <= '0;
      rx_slicer_enable <= '0;
      repeat (idle_words) @(posedge tx_clock_2g);
      tx_lane_clock_enable <= '1;
      rx_slicer_enable <= '1;
    end
  end

  // self-synchronising PRBS7 check of each lane's received bytes
  logic [6:0] seen [16];
  int errors [16], checked [16], received [16], ones [16];
  for (genvar i = 0; i < 16; i++) begin : check
    initial begin
      errors[i] = 0;
      checked[i] = 0;
      received[i] = 0;
      ones[i] = 0;
      seen[i] = '0;
    end
    always @(posedge rx_lane_clock_2g[i]) begin
      received[i]++;
      for (int j = 0; j < 8; j++) begin
        if (received[i] > check_from && tx_lane_clock_enable[i] && rx_slicer_enable[i]) begin
          checked[i]++;
          ones[i] += rx_lane_byte[8 * i + j];
          if (rx_lane_byte[8 * i + j] != (seen[i][6] ^ seen[i][5])) errors[i]++;
        end
        seen[i] = {seen[i][5:0], rx_lane_byte[8 * i + j]};
      end
    end
  end

  // Step every even code once, and trace lane 7's even reference every nanosecond for 30 ns after it
  initial begin
    if (even_step >= 0) begin
      wait (tx_words == step_words);
      for (int i = 0; i < 16; i++) even_code[7 * i +: 7] = 7'(even_step);
      for (int k = 0; k <= 30; k++) begin
        $display("analog_tb: dac_trace %0d %.6f", k, analog.dac_output(7, 0, even_step, $realtime));
        #1000;
      end
    end
  end

  // start the eye record once the lanes carry data
  initial begin
    wait (tx_words == 30);
    analog.eye_trigger = 1;
  end

  initial begin
    int total, bits, high;
    #1 reset = 1;
    #2000 reset = 0;
    wait (tx_words == words);
    total = 0;
    bits = 0;
    high = 0;
    for (int i = 0; i < 16; i++) begin
      total += errors[i];
      bits += checked[i];
      high += ones[i];
    end
    // A stuck lane passes the self-synchronising check, so count the ones too.
    $display("analog_tb: ones = %0d", high);
    $display("analog_tb: errors = %0d", total);
    $display("analog_tb: bits = %0d", bits);
    $display("analog_tb: lane7_errors = %0d", errors[7]);
    $display("analog_tb: lane7_bits = %0d", checked[7]);
    $display("analog_tb: done");
    $finish;
  end
endmodule
