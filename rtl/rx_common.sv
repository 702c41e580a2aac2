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
  output logic                count_down,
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
    .*,
    .clock(word_clock),
    .reset(word_reset),
    .slicer_enable(enable)
  );

  rx_registers #(.LANES(LANES)) registers (
    .*,
    .reset(word_reset)
  );

endmodule
