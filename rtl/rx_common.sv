// RX common block
`timescale 1ps/1fs

module rx_common #(
  parameter int LANES = 16
) (
  input  logic                word_clock,
  input  logic                clock_2g,
  input  logic                reset,
  output logic                word_reset,
  output logic                fast_reset,
  output logic                middle,
  input  logic                idle_request,
  input  logic [7:0]          sideband_in,
  output logic [7:0]          sideband_out,
  input  logic [7:0]          reg_address,
  input  logic                reg_write,
  input  logic [31:0]         reg_write_data,
  output logic [31:0]         reg_read_data,

  // Link status
  output logic [LANES-1:0]    slicer_enable,
  output logic                user_valid,
  output logic                link_active,
  output logic                link_failed,
  output logic [3:0]          failed_lane,
  output logic                failed_slicer,

  // Settings
  output logic [6:0]          lock_start_code,
  output logic [7:0]          settle_words,
  output logic [7:0]          dwell_words,
  output logic                long_order,

  // Lane control
  output logic                training,
  output logic                unlock,
  output logic                clear_search,
  output logic                lock_search,
  output logic                lock_step,
  output logic                sweep,
  output logic [6:0]          sweep_code,
  output logic                counting,
  output logic [6:0]          count_code,
  output logic                dwell_end,
  output logic                phase_start,
  output logic                phase_end,
  output logic [2:0]          phase_index,
  output logic                apply_centres,
  output logic                go,
  output logic [7*LANES-1:0]  go_code,
  output logic                refine,
  output logic                slot_hop,
  output logic                slot_restart,
  output logic                align_search,
  output logic                set_delay,
  output logic [LANES-1:0]    delay_value,
  output logic                count_errors,
  output logic                clear_errors,

  // Lane status
  input  logic [2*LANES-1:0]  locked,
  input  logic [2*LANES-1:0]  has_errors,
  input  logic [2*LANES-1:0]  window_failed,
  input  logic [3*LANES-1:0]  kept_phase,
  input  logic [LANES-1:0]    at_target,
  input  logic [LANES-1:0]    refine_done,
  input  logic [LANES-1:0]    clipped,
  input  logic [LANES-1:0]    hopped,
  input  logic [LANES-1:0]    aligned,
  input  logic [LANES-1:0]    marker_now,

  // Lane registers
  output logic [LANES-1:0]    read_select,
  output logic [1:0]          read_field,
  input  logic [32*LANES-1:0] lane_read_data
);

  logic [7:0] sideband;
  logic retrain;
  logic [2:0] test_pattern;
  logic [7:0] lock_step_words;
  logic [7:0] discard_words;
  logic [15:0] timeout_words;
  logic [15:0] check_words;
  logic [15:0] track_interval;
  logic enable;
  logic [3:0] fail_cause;
  logic [4:0] state_code;
  logic [31:0] bring_up_words;
  logic [15:0] slots;
  logic [15:0] wraps;

  // Release reset in each clock domain
  reset_sync word_reset_sync (.clock(word_clock), .reset_in(reset), .reset_out(word_reset));
  reset_sync fast_reset_sync (.clock(clock_2g), .reset_in(reset), .reset_out(fast_reset));
  word_phase phase (.clock_2g(clock_2g), .word_clock(word_clock), .reset(fast_reset), .middle(middle));

  // Synchronise the sideband
  sideband_sync receiver (.clock(word_clock), .reset(word_reset), .sideband_in(sideband_in), .sideband(sideband));

  assign slicer_enable = {LANES{enable}};
  assign long_order = test_pattern == coulane_pkg::PATTERN_PRBS31;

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
    .read_select(read_select),
    .read_field(read_field),
    .lane_read_data(lane_read_data)
  );

endmodule
