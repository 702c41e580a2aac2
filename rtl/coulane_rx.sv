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
  logic middle;

  // Settings
  logic [6:0] lock_start_code;
  logic [7:0] settle_words;
  logic [7:0] dwell_words;
  logic long_order;

  // Lane control
  logic training;
  logic unlock;
  logic clear_search;
  logic lock_search;
  logic lock_step;
  logic sweep;
  logic [6:0] sweep_code;
  logic counting;
  logic [6:0] count_code;
  logic count_down;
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

  // Lane status
  logic [2*LANES-1:0] locked;
  logic [2*LANES-1:0] has_errors;
  logic [2*LANES-1:0] window_failed;
  logic [3*LANES-1:0] kept_phase;
  logic [LANES-1:0] at_target;
  logic [LANES-1:0] refine_done;
  logic [LANES-1:0] clipped;
  logic [LANES-1:0] hopped;
  logic [LANES-1:0] aligned;
  logic [LANES-1:0] marker_now;

  // Lane registers
  logic [LANES-1:0] read_select;
  logic [1:0] read_field;
  logic [32*LANES-1:0] lane_read_data;

  rx_common #(.LANES(LANES)) common (
    .*
  );

  for (genvar i = 0; i < LANES; i++) begin : lane
    rx_lane block (
      .*,
      .lane_clock_2g(lane_clock_2g[i]),
      .lane_byte(lane_byte[8*i +: 8]),
      .slip(slip[i]),
      .deskew_code(deskew_code[7*i +: 7]),
      .even_code(even_code[7*i +: 7]),
      .odd_code(odd_code[7*i +: 7]),
      .deskew_low(deskew_low[7*i +: 7]),
      .deskew_high(deskew_high[7*i +: 7]),
      .user_data(user_data[16*i +: 16]),
      .go_code(go_code[7*i +: 7]),
      .delay_value(delay_value[i]),
      .locked(locked[2*i +: 2]),
      .has_errors(has_errors[2*i +: 2]),
      .window_failed(window_failed[2*i +: 2]),
      .kept_phase(kept_phase[3*i +: 3]),
      .at_target(at_target[i]),
      .refine_done(refine_done[i]),
      .clipped(clipped[i]),
      .hopped(hopped[i]),
      .aligned(aligned[i]),
      .marker_now(marker_now[i]),
      .read_select(read_select[i]),
      .read_data(lane_read_data[32*i +: 32])
    );
  end

endmodule
