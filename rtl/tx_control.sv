// TX pattern and idle control
`timescale 1ps/1fs

module tx_control #(
  parameter int LANES = 16
) (
  input  logic                word_clock,
  input  logic                reset,
  input  logic [7:0]          sideband,
  input  logic [16*LANES-1:0] user_data,
  input  logic                user_valid,
  output logic                user_ready,
  input  logic [7:0]          flush_words,
  input  logic [7:0]          wake_words,
  output logic [16*LANES-1:0] word,
  output logic [LANES-1:0]    lane_clock_enable,
  output logic [7:0]          sideband_out,
  output logic [2:0]          pattern,
  output logic [2:0]          state_code,
  output logic [31:0]         accepted_words
);

  import coulane_pkg::*;

  typedef enum logic [2:0] {RUN, MARK, FLUSH, GATED, WAKE} state_t;

  state_t state;
  logic [2:0] next_pattern;
  logic next_idle;
  logic last_request;
  logic acknowledge;
  logic gated;
  logic [7:0] count;
  logic [16*LANES-1:0] prbs_word;
  logic long_order;

  logic request_seen;
  logic [2:0] request_pattern;
  logic request_idle;

  assign request_seen = sideband[SIDEBAND_REQUEST] != last_request;
  assign request_pattern = sideband[SIDEBAND_PATTERN +: 3];
  assign request_idle = sideband[SIDEBAND_IDLE];
  assign sideband_out = {6'd0, gated, acknowledge};
  assign state_code = state;
  assign long_order = pattern == PATTERN_PRBS31;

  // Generate one PRBS stream a lane, each from its own seed
  for (genvar i = 0; i < LANES; i++) begin : lane
    prbs_generator #(.SEED(31'h2A5F_0001 + 31'(i * 977))) generator (
      .clock(word_clock),
      .reset(reset),
      .advance(1'b1),
      .long_order(long_order),
      .word(prbs_word[16*i +: 16])
    );
  end

  // Choose the word sent from this word clock edge.
  // It is not registered here, because the gearbox takes its low byte on the 2 GHz edge that coincides
  // with the word clock edge; a word register would hold every word back half a word clock.
  always_comb begin
    case (state)
      RUN: begin
        case (pattern)
          PATTERN_DATA: word = (user_valid && user_ready) ? user_data : '0;
          PATTERN_PRBS7, PATTERN_PRBS31: word = prbs_word;
          PATTERN_FRAMING: word = {LANES{FRAMING_WORD}};
          default: word = '0;
        endcase
      end
      MARK: word = {LANES{MARKER_WORD}};
      default: word = '0;
    endcase
  end

  // Step the pattern state; a marker word goes out on every entry to or exit from data
  always_ff @(posedge word_clock or posedge reset) begin
    if (reset) begin
      state <= RUN;
      pattern <= PATTERN_ZEROS;
      next_pattern <= PATTERN_ZEROS;
      next_idle <= 1'b0;
      last_request <= 1'b0;
      acknowledge <= 1'b0;
      gated <= 1'b0;
      count <= '0;
      user_ready <= 1'b0;
      lane_clock_enable <= '1;
      accepted_words <= '0;
    end else begin
      if (user_valid && user_ready) accepted_words <= accepted_words + 1;

      // Follow the sideband requests
      case (state)
        RUN: begin
          if (request_seen) begin
            last_request <= sideband[SIDEBAND_REQUEST];
            next_pattern <= request_pattern;
            next_idle <= request_idle;
            user_ready <= 1'b0;
            if (request_idle) begin
              if (pattern == PATTERN_DATA) state <= MARK;
              else state <= FLUSH;
              count <= flush_words;
            end else if (request_pattern == PATTERN_DATA || request_pattern == PATTERN_MARKER ||
                         pattern == PATTERN_DATA) begin
              state <= MARK;
            end else begin
              pattern <= request_pattern;
              acknowledge <= sideband[SIDEBAND_REQUEST];
            end
          end
        end
        MARK: begin
          if (next_idle) begin
            pattern <= PATTERN_ZEROS;
            state <= FLUSH;
          end else begin
            pattern <= next_pattern == PATTERN_MARKER ? PATTERN_FRAMING : next_pattern;
            state <= RUN;
            acknowledge <= last_request;
            user_ready <= next_pattern == PATTERN_DATA;
          end
        end
        FLUSH: begin
          pattern <= PATTERN_ZEROS;
          if (count == 0) begin
            lane_clock_enable <= '0;
            gated <= 1'b1;
            acknowledge <= last_request;
            state <= GATED;
          end else begin
            count <= count - 1;
          end
        end
        GATED: begin
          if (request_seen) begin
            last_request <= sideband[SIDEBAND_REQUEST];
            next_pattern <= request_pattern;
            next_idle <= request_idle;
            if (request_idle) begin
              acknowledge <= sideband[SIDEBAND_REQUEST];
            end else begin
              lane_clock_enable <= '1;
              gated <= 1'b0;
              count <= wake_words;
              state <= WAKE;
            end
          end
        end
        WAKE: begin
          if (count == 0) begin
            if (next_pattern == PATTERN_DATA || next_pattern == PATTERN_MARKER) begin
              state <= MARK;
            end else begin
              pattern <= next_pattern;
              acknowledge <= last_request;
              state <= RUN;
            end
          end else begin
            count <= count - 1;
          end
        end
        default: state <= RUN;
      endcase
    end
  end

endmodule
