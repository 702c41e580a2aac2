// Word scoreboard with latency
`timescale 1ps/1fs

module model_scoreboard (
  input  logic         tx_clock,
  input  logic [255:0] tx_data,
  input  logic         tx_accept,
  input  logic         rx_clock,
  input  logic [255:0] rx_data,
  input  logic         rx_valid,
  output int           accepted,
  output int           delivered,
  output int           good,
  output int           wrong,
  output int           extra,
  output int           pending,
  output int           overdue,
  output int           worst_latency_ps
);
  parameter real OVERDUE_PS = 8000.0;
  logic [255:0] sent_word [$];
  real          sent_time [$];
  real          latency;

  initial begin
    accepted = 0;
    delivered = 0;
    good = 0;
    wrong = 0;
    extra = 0;
    pending = 0;
    overdue = 0;
    worst_latency_ps = 0;
  end

  // record each word at the TX word clock edge that accepts it
  always @(posedge tx_clock) begin
    if (tx_accept) begin
      sent_word.push_back(tx_data);
      sent_time.push_back($realtime);
      accepted++;
      pending++;
    end
  end

  // Compare in order; latency runs from the accepting TX edge to the delivering RX edge.
  always @(posedge rx_clock) begin
    if (rx_valid) begin
      if (sent_word.size() == 0) begin
        extra++;
      end else begin
        latency = $realtime - sent_time[0];
        if (rx_data !== sent_word[0]) wrong++;
        else good++;
        if (int'(latency) > worst_latency_ps) worst_latency_ps = int'(latency);
        void'(sent_word.pop_front());
        void'(sent_time.pop_front());
        delivered++;
        pending--;
      end
    end

    // Count the words still queued long after their acceptance.
    overdue = 0;
    for (int n = 0; n < sent_time.size(); n++) if ($realtime - sent_time[n] > OVERDUE_PS) overdue++;
  end
endmodule
