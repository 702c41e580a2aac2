// coulane RX half
`timescale 1ps/1fs

module coulane_rx (
  input  logic         word_clock,
  input  logic         clock_2g,
  input  logic [15:0]  lane_clock_2g,
  input  logic         reset,
  input  logic [127:0] lane_byte,
  output logic [15:0]  slip,
  output logic [111:0] deskew_code,
  output logic [111:0] even_code,
  output logic [111:0] odd_code,
  output logic [15:0]  slicer_enable,
  input  logic         idle_request,
  output logic [255:0] user_data,
  output logic         user_valid,
  output logic         link_active,
  output logic         link_failed,
  output logic [3:0]   failed_lane,
  output logic         failed_slicer,
  output logic [111:0] deskew_low,
  output logic [111:0] deskew_high,
  input  logic [7:0]   sideband_in,
  output logic [7:0]   sideband_out,
  input  logic [7:0]   reg_address,
  input  logic         reg_write,
  input  logic [31:0]  reg_write_data,
  output logic [31:0]  reg_read_data
);

  localparam int LANES = 16;

  logic word_reset;
  logic fast_reset;
  logic [LANES-1:0] lane_reset;
  logic middle;
  logic [7:0] sideband;

  // Settings
  logic retrain;
  logic [2:0] test_pattern;
  logic [6:0] lock_start_code;
  logic [7:0] settle_words;
  logic [7:0] dwell_words;
  logic [7:0] lock_step_words;
  logic [7:0] discard_words;
  logic [15:0] timeout_words;
  logic [15:0] check_words;
  logic [15:0] track_interval;

  // Sequencer
  logic training;
  logic unlock;
  logic clear_search;
  logic lock_search;
  logic lock_step;
  logic sweep;
  logic [6:0] sweep_code;
  logic counting;
  logic [6:0] count_code;
  logic dwell_end;
  logic phase_start;
  logic phase_end;
  logic [2:0] phase_index;
  logic apply_centres;
  logic go;
  logic [7*LANES-1:0] go_code;
  logic refine;
  logic slot_hop;
  logic slot_restart;
  logic align_search;
  logic set_delay;
  logic [LANES-1:0] delay_value;
  logic count_errors;
  logic clear_errors;
  logic enable;
  logic [3:0] fail_cause;
  logic [4:0] state_code;
  logic [31:0] bring_up_words;
  logic [15:0] slots;
  logic [15:0] wraps;

  // Lanes
  logic [2*LANES-1:0] locked;
  logic [2*LANES-1:0] has_errors;
  logic [8*LANES-1:0] errors;
  logic [2*LANES-1:0] window_failed;
  logic [3*LANES-1:0] kept_phase;
  logic [LANES-1:0] at_target;
  logic [LANES-1:0] refine_done;
  logic [LANES-1:0] clipped;
  logic [LANES-1:0] hopped;
  logic [LANES-1:0] aligned;
  logic [LANES-1:0] marker_now;
  logic [LANES-1:0] lane_delay;
  logic [2*LANES-1:0] slip_count;
  logic [5*LANES-1:0] offset;
  logic [16*LANES-1:0] lane_word;
  logic long_order;
  logic [15:0] marker_word;

  // Release reset in each clock domain
  reset_sync word_reset_sync (.clock(word_clock), .reset_in(reset), .reset_out(word_reset));
  reset_sync fast_reset_sync (.clock(clock_2g), .reset_in(reset), .reset_out(fast_reset));
  word_phase phase (.clock_2g(clock_2g), .word_clock(word_clock), .reset(fast_reset), .middle(middle));

  // Synchronise the sideband
  sideband_sync receiver (.clock(word_clock), .reset(word_reset), .sideband_in(sideband_in), .sideband(sideband));

  assign slicer_enable = {LANES{enable}};
  assign long_order = test_pattern == coulane_pkg::PATTERN_PRBS31;
  assign marker_word = coulane_pkg::MARKER_WORD;

  for (genvar i = 0; i < LANES; i++) begin : lane
    logic [31:0] window;
    logic moved;
    logic last_moved;
    logic restart;
    logic align_restart;
    logic [6:0] last_code;
    logic code_changed;
    logic lane_unlock;
    logic relock;
    logic [15:0] check_word;
    logic check_parity;
    logic [7:0] even_bits;
    logic [7:0] odd_bits;

    reset_sync lane_reset_sync (.clock(lane_clock_2g[i]), .reset_in(reset), .reset_out(lane_reset[i]));

    rx_lane_fifo fifo (
      .lane_clock_2g(lane_clock_2g[i]),
      .lane_reset(lane_reset[i]),
      .lane_byte(lane_byte[8*i +: 8]),
      .clock_2g(clock_2g),
      .reset(fast_reset),
      .middle(middle),
      .restart(restart),
      .window(window),
      .moved(moved)
    );

    rx_lane_align align (
      .clock(word_clock),
      .reset(word_reset),
      .window(window),
      .search(align_search),
      .settle_words(settle_words),
      .set_delay(set_delay),
      .delay_value(delay_value[i]),
      .lane_word(lane_word[16*i +: 16]),
      .offset(offset[5*i +: 5]),
      .delay(lane_delay[i]),
      .slip(slip[i]),
      .restart(align_restart),
      .aligned(aligned[i]),
      .slips(slip_count[2*i +: 2])
    );

    // Restart the FIFO after every deskew move in training and after a slot that changed eye, and relock
    // after any restart that moved it
    always_ff @(posedge word_clock or posedge word_reset) begin
      if (word_reset) begin
        last_code <= 7'd64;
        code_changed <= 1'b0;
        last_moved <= 1'b0;
        check_word <= '0;
        check_parity <= 1'b0;
      end else begin
        last_code <= deskew_code[7*i +: 7];
        code_changed <= deskew_code[7*i +: 7] != last_code;
        last_moved <= moved;
        check_word <= lane_word[16*i +: 16];
        check_parity <= offset[5*i];
      end
    end
    assign restart = align_restart || (training && code_changed) || slot_restart;
    assign lane_unlock = unlock || relock || (moved != last_moved);
    assign marker_now[i] = lane_word[16*i +: 16] == marker_word;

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
      .locked(locked[2*i]),
      .errors(errors[8*i +: 4])
    );
    prbs_checker odd_checker (
      .clock(word_clock),
      .reset(word_reset),
      .unlock(lane_unlock),
      .long_order(long_order),
      .bits(odd_bits),
      .locked(locked[2*i + 1]),
      .errors(errors[8*i + 4 +: 4])
    );
    assign has_errors[2*i] = errors[8*i +: 4] != 0;
    assign has_errors[2*i + 1] = errors[8*i + 4 +: 4] != 0;

    reference_search references (
      .clock(word_clock),
      .reset(word_reset),
      .clear(clear_search),
      .lock_start_code(lock_start_code),
      .lock_search(lock_search),
      .lock_step(lock_step),
      .sweep(sweep),
      .sweep_code(sweep_code),
      .counting(counting),
      .count_code(count_code),
      .dwell_end(dwell_end),
      .phase_start(phase_start),
      .phase_end(phase_end),
      .phase_index(phase_index),
      .apply_centres(apply_centres),
      .locked(locked[2*i +: 2]),
      .has_errors(has_errors[2*i +: 2]),
      .even_code(even_code[7*i +: 7]),
      .odd_code(odd_code[7*i +: 7]),
      .kept_phase(kept_phase[3*i +: 3]),
      .window_failed(window_failed[2*i +: 2])
    );

    deskew_search deskew (
      .clock(word_clock),
      .reset(word_reset),
      .go(go),
      .go_code(go_code[7*i +: 7]),
      .refine(refine),
      .hop(training || slot_hop),
      .lane_error(|has_errors[2*i +: 2] || !(&locked[2*i +: 2])),
      .restarted(moved != last_moved),
      .settle_words(settle_words),
      .dwell_words(dwell_words),
      .code(deskew_code[7*i +: 7]),
      .at_target(at_target[i]),
      .done(refine_done[i]),
      .low(deskew_low[7*i +: 7]),
      .high(deskew_high[7*i +: 7]),
      .clipped(clipped[i]),
      .hopped(hopped[i]),
      .relock(relock)
    );
  end

  rx_sequencer #(.LANES(LANES)) sequencer (
    .clock(word_clock),
    .reset(word_reset),
    .retrain(retrain),
    .idle_request(idle_request),
    .sideband(sideband),
    .sideband_out(sideband_out),
    .settle_words(settle_words),
    .dwell_words(dwell_words),
    .lock_step_words(lock_step_words),
    .discard_words(discard_words),
    .timeout_words(timeout_words),
    .check_words(check_words),
    .track_interval(track_interval),
    .test_pattern(test_pattern),
    .locked(locked),
    .has_errors(has_errors),
    .window_failed(window_failed),
    .kept_phase(kept_phase),
    .at_target(at_target),
    .refine_done(refine_done),
    .clipped(clipped),
    .hopped(hopped),
    .aligned(aligned),
    .marker_now(marker_now),
    .training(training),
    .unlock(unlock),
    .clear_search(clear_search),
    .lock_search(lock_search),
    .lock_step(lock_step),
    .sweep(sweep),
    .sweep_code(sweep_code),
    .counting(counting),
    .count_code(count_code),
    .dwell_end(dwell_end),
    .phase_start(phase_start),
    .phase_end(phase_end),
    .phase_index(phase_index),
    .apply_centres(apply_centres),
    .go(go),
    .go_code(go_code),
    .refine(refine),
    .slot_hop(slot_hop),
    .slot_restart(slot_restart),
    .align_search(align_search),
    .set_delay(set_delay),
    .delay_value(delay_value),
    .count_errors(count_errors),
    .clear_errors(clear_errors),
    .slicer_enable(enable),
    .user_valid(user_valid),
    .link_active(link_active),
    .link_failed(link_failed),
    .failed_lane(failed_lane),
    .failed_slicer(failed_slicer),
    .fail_cause(fail_cause),
    .state_code(state_code),
    .bring_up_words(bring_up_words),
    .slots(slots),
    .wraps(wraps)
  );

  // Hand out the aligned words
  always_ff @(posedge word_clock or posedge word_reset) begin
    if (word_reset) user_data <= '0;
    else user_data <= lane_word;
  end

  rx_registers #(.LANES(LANES)) registers (
    .word_clock(word_clock),
    .reset(word_reset),
    .reg_address(reg_address),
    .reg_write(reg_write),
    .reg_write_data(reg_write_data),
    .reg_read_data(reg_read_data),
    .retrain(retrain),
    .test_pattern(test_pattern),
    .lock_start_code(lock_start_code),
    .settle_words(settle_words),
    .dwell_words(dwell_words),
    .lock_step_words(lock_step_words),
    .discard_words(discard_words),
    .timeout_words(timeout_words),
    .check_words(check_words),
    .track_interval(track_interval),
    .state_code(state_code),
    .link_active(link_active),
    .link_failed(link_failed),
    .failed_lane(failed_lane),
    .failed_slicer(failed_slicer),
    .fail_cause(fail_cause),
    .slots(slots),
    .wraps(wraps),
    .bring_up_words(bring_up_words),
    .deskew_code(deskew_code),
    .even_code(even_code),
    .odd_code(odd_code),
    .kept_phase(kept_phase),
    .slip_count(slip_count),
    .lane_delay(lane_delay),
    .offset(offset),
    .deskew_low(deskew_low),
    .deskew_high(deskew_high),
    .count_errors(count_errors),
    .clear_errors(clear_errors),
    .errors(errors)
  );

endmodule
