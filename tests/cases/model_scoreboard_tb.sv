// Scoreboard known-answer testbench
`timescale 1ps/1fs

module model_scoreboard_tb;
  logic tx_clock = 0, rx_clock = 0, tx_accept = 0, rx_valid = 0;
  logic [255:0] tx_data = '0, rx_data = '0;
  int accepted, delivered, good, wrong, extra, pending, overdue, worst_latency_ps;
  int delay_words = 4, drop = -1, corrupt = -1, duplicate = -1, slow_first = 0, slow_after = 1000, words = 20;

  model_scoreboard scoreboard (.*);

  // TX word clock at 1 GHz, RX word clock edges 300 ps after the TX edges
  always #500 tx_clock = ~tx_clock;
  initial begin
    #300;
    forever #500 rx_clock = ~rx_clock;
  end

  // Offer the words with a one-clock gap before word slow_first, so a slower run of words never collides.
  initial begin
    void'($value$plusargs("delay_words=%d", delay_words));
    void'($value$plusargs("drop=%d", drop));
    void'($value$plusargs("corrupt=%d", corrupt));
    void'($value$plusargs("duplicate=%d", duplicate));
    void'($value$plusargs("slow_first=%d", slow_first));
    void'($value$plusargs("slow_after=%d", slow_after));
    for (int n = 0; n < words; n++) begin
      @(negedge tx_clock);
      if (n == slow_first || n == slow_after) begin
        tx_accept = 0;
        @(negedge tx_clock);
      end
      tx_accept = 1;
      tx_data = {8{32'(n * 977 + 1)}};
    end
    @(negedge tx_clock);
    tx_accept = 0;
  end

  // Queue each accepted word for the RX edge delay_words (plus one for a slow word) after it.
  int sent = 0;
  real due [$];
  logic [255:0] queued [$];
  bit shown [$];
  always @(posedge tx_clock) begin
    if (tx_accept) begin
      due.push_back($realtime + 1000.0 * (delay_words + ((sent < slow_first || sent >= slow_after) ? 1 : 0)) + 300.0);
      queued.push_back(sent == corrupt ? ~tx_data : tx_data);
      shown.push_back(sent != drop);
      if (sent == duplicate) begin
        due.push_back(due[$] + 1000.0);
        queued.push_back(queued[$]);
        shown.push_back(1'b1);
      end
      sent++;
    end
  end

  // Present the word due at the next RX edge.
  always @(negedge rx_clock) begin
    rx_valid = 0;
    if (due.size() > 0 && due[0] == $realtime + 500.0) begin
      rx_data = queued[0];
      rx_valid = shown[0];
      void'(due.pop_front());
      void'(queued.pop_front());
      void'(shown.pop_front());
    end
  end

  initial begin
    #(1000.0 * (words + 14));
    $display("accepted = %0d", accepted);
    $display("delivered = %0d", delivered);
    $display("good = %0d", good);
    $display("wrong = %0d", wrong);
    $display("extra = %0d", extra);
    $display("pending = %0d", pending);
    $display("overdue = %0d", overdue);
    $display("worst_latency_ps = %0d", worst_latency_ps);
    $finish;
  end
endmodule
