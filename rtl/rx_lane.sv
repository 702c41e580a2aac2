// RX lane block
`timescale 1ps/1fs

module rx_lane (
  input  logic        word_clock,
  input  logic        clock_2g,
  input  logic        lane_clock_2g,
  input  logic        reset,
  input  logic        word_reset,
  input  logic        fast_reset,
  input  logic        middle,
  input  logic [7:0]  lane_byte,
  output logic        slip,
  output logic [6:0]  deskew_code,
  output logic [6:0]  even_code,
  output logic [6:0]  odd_code,
  output logic [6:0]  deskew_low,
  output logic [6:0]  deskew_high,
  output logic [15:0] user_data,

  // Settings
  input  logic [6:0]  lock_start_code,
  input  logic [7:0]  settle_words,
  input  logic [7:0]  dwell_words,
  input  logic        long_order,

  // Lane control
  input  logic        training,
  input  logic        unlock,
  input  logic        clear_search,
  input  logic        lock_search,
  input  logic        lock_step,
  input  logic        sweep,
  input  logic [6:0]  sweep_code,
  input  logic        counting,
  input  logic [6:0]  count_code,
  input  logic        count_down,
  input  logic        dwell_end,
  input  logic        phase_start,
  input  logic        phase_end,
  input  logic [2:0]  phase_index,
  input  logic        apply_centres,
  input  logic        go,
  input  logic [6:0]  go_code,
  input  logic        refine,
  input  logic        slot_hop,
  input  logic        slot_restart,
  input  logic        align_search,
  input  logic        set_delay,
  input  logic        delay_value,
  input  logic        count_errors,
  input  logic        clear_errors,

  // Lane status
  output logic [1:0]  locked,
  output logic [1:0]  has_errors,
  output logic [1:0]  window_failed,
  output logic [2:0]  kept_phase,
  output logic        at_target,
  output logic        refine_done,
  output logic        clipped,
  output logic        hopped,
  output logic        aligned,
  output logic        marker_now,

  // Register read
  input  logic        read_select,
  input  logic [1:0]  read_field,
  output logic [31:0] read_data
);

  // Lane register fields, the high address bits of LANE_CODES, LANE_ERRORS and LANE_RANGE
  localparam logic [1:0] FIELD_CODES = 2'd1;
  localparam logic [1:0] FIELD_ERRORS = 2'd2;
  localparam logic [1:0] FIELD_RANGE = 2'd3;

  logic lane_reset;
  logic [31:0] window;
  logic moved;
  logic last_moved;
  logic restart;
  logic restart_request;
  logic middle_before;
  logic align_restart;
  logic [6:0] last_code;
  logic code_changed;
  logic lane_unlock;
  logic relock;
  logic [15:0] lane_word;
  logic [15:0] check_word;
  logic check_parity;
  logic [7:0] even_bits;
  logic [7:0] odd_bits;
  logic [3:0] even_errors;
  logic [3:0] odd_errors;
  logic [15:0] even_count;
  logic [15:0] odd_count;
  logic [4:0] offset;
  logic lane_delay;
  logic [1:0] slips;

  reset_sync lane_reset_sync (.clock(lane_clock_2g), .reset_in(reset), .reset_out(lane_reset));

  // Take the middle flag on the falling edge a cycle after rx_common launches it, so the crossing between
  // the blocks has a whole 2 GHz period. The flag of the cycle before is the inverse of the current one.
  always_ff @(negedge clock_2g or posedge fast_reset) begin
    if (fast_reset) middle_before <= 1'b1;
    else middle_before <= middle;
  end

  rx_lane_fifo fifo (
    .*,
    .middle(!middle_before),
    .reset(fast_reset)
  );

  rx_lane_align align (
    .*,
    .clock(word_clock),
    .reset(word_reset),
    .search(align_search),
    .delay(lane_delay),
    .restart(align_restart)
  );

  // Restart the FIFO after every deskew move in training and after a slot that changed eye, and relock
  // after any restart that moved it
  always_ff @(posedge word_clock or posedge word_reset) begin
    if (word_reset) begin
      last_code <= 7'd64;
      code_changed <= 1'b0;
      restart <= 1'b0;
      last_moved <= 1'b0;
      check_word <= '0;
      check_parity <= 1'b0;
    end else begin
      last_code <= deskew_code;
      code_changed <= deskew_code != last_code;
      restart <= restart_request;
      last_moved <= moved;
      check_word <= lane_word;
      check_parity <= offset[0];
    end
  end

  // The FIFO takes each restart from a flop a word after its request, at the middle edge, which leaves
  // too little of the word for the request's own logic
  assign restart_request = align_restart || (training && code_changed) || slot_restart;
  assign lane_unlock = unlock || relock || (moved != last_moved);

  // Flag the marker in the word being handed out, which rx_common needs on the same word clock edge to
  // start and stop the user's words (doc/notes/flow-timing.md gives what this costs the FIFO crossing)
  assign marker_now = lane_word == coulane_pkg::MARKER_WORD;

  // Bit 0 of every byte comes from the even slicer
  for (genvar n = 0; n < 8; n++) begin : split
    assign even_bits[n] = check_parity ? check_word[2*n + 1] : check_word[2*n];
    assign odd_bits[n] = check_parity ? check_word[2*n] : check_word[2*n + 1];
  end

  prbs_checker even_checker (
    .clock(word_clock),
    .reset(word_reset),
    .unlock(lane_unlock),
    .long_order(long_order),
    .bits(even_bits),
    .locked(locked[0]),
    .errors(even_errors)
  );
  prbs_checker odd_checker (
    .clock(word_clock),
    .reset(word_reset),
    .unlock(lane_unlock),
    .long_order(long_order),
    .bits(odd_bits),
    .locked(locked[1]),
    .errors(odd_errors)
  );
  assign has_errors[0] = even_errors != 0;
  assign has_errors[1] = odd_errors != 0;

  reference_search references (
    .*,
    .clock(word_clock),
    .reset(word_reset),
    .clear(clear_search)
  );

  deskew_search deskew (
    .*,
    .clock(word_clock),
    .reset(word_reset),
    .hop(training || slot_hop),
    .lane_error(|has_errors || !(&locked)),
    .restarted(moved != last_moved),
    .code(deskew_code),
    .done(refine_done),
    .low(deskew_low),
    .high(deskew_high)
  );

  // Count each slicer's PRBS errors, saturating
  always_ff @(posedge word_clock or posedge word_reset) begin
    if (word_reset) begin
      even_count <= '0;
      odd_count <= '0;
    end else if (clear_errors) begin
      even_count <= '0;
      odd_count <= '0;
    end else if (count_errors) begin
      if (even_count < 16'hFFF0) even_count <= even_count + {12'd0, even_errors};
      if (odd_count < 16'hFFF0) odd_count <= odd_count + {12'd0, odd_errors};
    end
  end

  // Hand out the aligned word
  always_ff @(posedge word_clock or posedge word_reset) begin
    if (word_reset) user_data <= '0;
    else user_data <= lane_word;
  end

  // Register the selected lane register, zero when another lane is read
  always_ff @(posedge word_clock or posedge word_reset) begin
    if (word_reset) begin
      read_data <= '0;
    end else begin
      read_data <= '0;
      if (read_select) begin
        case (read_field)
          FIELD_CODES: read_data <= {2'd0, lane_delay, slips, kept_phase, 1'b0, odd_code, 1'b0, even_code, 1'b0, deskew_code};
          FIELD_ERRORS: read_data <= {odd_count, even_count};
          FIELD_RANGE: read_data <= {11'd0, offset, 1'b0, deskew_high, 1'b0, deskew_low};
          default: ;
        endcase
      end
    end
  end

endmodule
