// RX word alignment for one lane
`timescale 1ps/1fs

module rx_lane_align (
  input  logic        clock,
  input  logic        reset,
  input  logic [31:0] window,
  input  logic        search,
  input  logic [7:0]  settle_words,
  input  logic        set_delay,
  input  logic        delay_value,
  output logic [15:0] lane_word,
  output logic [4:0]  offset,
  output logic        delay,
  output logic        slip,
  output logic        restart,
  output logic        aligned,
  output logic [1:0]  slips
);

  import coulane_pkg::*;

  typedef enum logic [2:0] {IDLE, LOOK, SLIP, SETTLE, RESTART, DONE} state_t;

  state_t state;
  logic [31:0] window_held;
  logic [15:0] aligned_word;
  logic [15:0] previous;
  logic [4:0] match_offset;
  logic match_found;
  logic [4:0] last_match;
  logic [7:0] count;

  // Take the word at the chosen offset, one word late where the lane arrives early. The search only
  // ever settles on offsets 7, 8, 15 and 16, so a four-way select stands in for a shifter, which would
  // not fit between the FIFO read and the word clock.
  always_comb begin
    case (offset)
      5'd7: aligned_word = window[22:7];
      5'd8: aligned_word = window[23:8];
      5'd15: aligned_word = window[30:15];
      default: aligned_word = window[31:16];
    endcase
  end
  assign lane_word = delay ? previous : aligned_word;

  // Find the latest offset that holds the framing word, in the window of the word before. The search
  // sees each window a word late, because the sixteen compares do not fit in the half word after the
  // FIFO read.
  always_comb begin
    match_found = 1'b0;
    match_offset = 5'd16;
    for (int k = 1; k <= 16; k++) begin
      if (window_held[k +: 16] == FRAMING_WORD) begin
        match_found = 1'b1;
        match_offset = 5'(k);
      end
    end
  end

  // Slip until the framing word starts at bit 0 or bit 7 of a byte, then take it
  always_ff @(posedge clock or posedge reset) begin
    if (reset) begin
      state <= IDLE;
      window_held <= '0;
      previous <= '0;
      offset <= 5'd16;
      delay <= 1'b0;
      slip <= 1'b0;
      restart <= 1'b0;
      aligned <= 1'b0;
      slips <= '0;
      last_match <= '0;
      count <= '0;
    end else begin
      window_held <= window;
      previous <= aligned_word;
      slip <= 1'b0;
      restart <= 1'b0;
      if (set_delay) delay <= delay_value;

      case (state)
        IDLE: begin
          if (search) begin
            offset <= 5'd16;
            delay <= 1'b0;
            aligned <= 1'b0;
            slips <= '0;
            last_match <= '0;
            state <= LOOK;
          end
        end
        LOOK: begin
          if (!search) begin
            state <= IDLE;
          end else if (match_found) begin
            last_match <= match_offset;
            if (match_offset[2:0] == 3'd0 || match_offset[2:0] == 3'd7) begin
              if (last_match == match_offset) begin
                offset <= match_offset;
                aligned <= 1'b1;
                state <= DONE;
              end
            end else if (last_match == match_offset) begin
              slip <= 1'b1;
              slips <= slips + 2'd1;
              count <= '0;
              state <= SLIP;
            end
          end else begin
            last_match <= '0;
          end
        end
        SLIP: begin
          count <= count + 8'd1;
          if (count == 8'd3) begin
            restart <= 1'b1;
            state <= RESTART;
          end
        end
        RESTART: begin
          count <= '0;
          state <= SETTLE;
        end
        SETTLE: begin
          count <= count + 8'd1;
          if (count == settle_words) begin
            last_match <= '0;
            state <= LOOK;
          end
        end
        // Drop aligned with the search, so a later search is not taken as done before it starts
        DONE: begin
          if (!search) begin
            aligned <= 1'b0;
            state <= IDLE;
          end
        end
        default: state <= IDLE;
      endcase
    end
  end

endmodule
