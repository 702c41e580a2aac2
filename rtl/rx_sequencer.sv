// RX bring-up sequencer
`timescale 1ps/1fs

module rx_sequencer #(
  parameter int LANES = 16
) (
  input  logic                 clock,
  input  logic                 reset,
  input  logic                 retrain,
  input  logic                 idle_request,
  input  logic [7:0]           sideband,
  output logic [7:0]           sideband_out,

  // Settings
  input  logic [7:0]           settle_words,
  input  logic [7:0]           dwell_words,
  input  logic [7:0]           lock_step_words,
  input  logic [7:0]           discard_words,
  input  logic [15:0]          timeout_words,
  input  logic [15:0]          check_words,
  input  logic [15:0]          track_interval,
  input  logic [2:0]           test_pattern,

  // Lane status
  input  logic [2*LANES-1:0]   locked,
  input  logic [2*LANES-1:0]   has_errors,
  input  logic [2*LANES-1:0]   window_failed,
  input  logic [3*LANES-1:0]   kept_phase,
  input  logic [LANES-1:0]     at_target,
  input  logic [LANES-1:0]     refine_done,
  input  logic [LANES-1:0]     clipped,
  input  logic [LANES-1:0]     hopped,
  input  logic [LANES-1:0]     aligned,
  input  logic [LANES-1:0]     marker_now,

  // Lane control
  output logic                 training,
  output logic                 unlock,
  output logic                 clear_search,
  output logic                 lock_search,
  output logic                 lock_step,
  output logic                 sweep,
  output logic [6:0]           sweep_code,
  output logic                 counting,
  output logic [6:0]           count_code,
  output logic                 count_down,
  output logic                 dwell_end,
  output logic                 phase_start,
  output logic                 phase_end,
  output logic [2:0]           phase_index,
  output logic                 apply_centres,
  output logic                 go,
  output logic [7*LANES-1:0]   go_code,
  output logic                 refine,
  output logic                 slot_hop,
  output logic                 slot_restart,
  output logic                 align_search,
  output logic                 set_delay,
  output logic [LANES-1:0]     delay_value,
  output logic                 count_errors,
  output logic                 clear_errors,

  // Link status
  output logic                 slicer_enable,
  output logic                 user_valid,
  output logic                 link_active,
  output logic                 link_failed,
  output logic [3:0]           failed_lane,
  output logic                 failed_slicer,
  output logic [3:0]           fail_cause,
  output logic [4:0]           state_code,
  output logic [31:0]          bring_up_words,
  output logic [15:0]          slots,
  output logic [15:0]          wraps
);

  import coulane_pkg::*;

  typedef enum logic [4:0] {
    BOOT, REQUEST_SEND, WAIT_ACK, DISCARD, COARSE_MOVE, LOCK_SEARCH, SWEEP, SELECT, SELECT_CHECK,
    KEPT_MOVE, RELOCK, REFINE, ALIGN, MARKER_WAIT, CHECK_LOCK, CHECK, ENTER_DATA, ACTIVE,
    SLOT_LOCK, SLOT_REFINE, IDLE, TEST, FAIL, DRAIN, SLOT_RESTART, SWEEP_HOLD
  } state_t;

  // Hold each sweep's first code 64 word clocks before it counts: 7.5 time constants of the reference DAC
  // at ss (8.5 ns), which settles it to 0.1 code from a step of all 127 codes.
  localparam logic [15:0] HOLD_WORDS = 16'd64;

  // Failure causes
  localparam logic [3:0] CAUSE_NONE = 4'd0;
  localparam logic [3:0] CAUSE_ACKNOWLEDGE = 4'd1;
  localparam logic [3:0] CAUSE_MOVE = 4'd2;
  localparam logic [3:0] CAUSE_WINDOW = 4'd3;
  localparam logic [3:0] CAUSE_LOCK = 4'd4;
  localparam logic [3:0] CAUSE_REFINE = 4'd5;
  localparam logic [3:0] CAUSE_DESKEW_RANGE = 4'd6;
  localparam logic [3:0] CAUSE_ALIGN = 4'd7;
  localparam logic [3:0] CAUSE_MARKER = 4'd8;
  localparam logic [3:0] CAUSE_LANE_SKEW = 4'd9;
  localparam logic [3:0] CAUSE_CHECK = 4'd10;
  localparam logic [3:0] CAUSE_DATA = 4'd11;

  state_t state;
  state_t last_state;
  state_t after_ack;
  logic entering;
  logic [15:0] timer;
  logic [15:0] count;
  logic [15:0] count_now;
  logic [15:0] timer_now;
  logic [3:0] candidate_lane;
  logic candidate_slicer;
  logic [2:0] phase_step;
  logic sweep_down;
  logic [2:0] sb_pattern;
  logic sb_idle;
  logic sb_slot;
  logic sb_request;
  logic acknowledged;
  logic trained;
  logic [15:0] track_count;

  // Sweep record, delayed until the words sampled with each code reach the checkers
  logic [15:0] line_valid;
  logic [15:0] line_first;
  logic [15:0] line_end;
  logic [15:0] line_down;
  logic [6:0] line_code [16];
  logic [3:0] lag;
  logic code_end;

  // Marker detection for lane alignment and for data entry and exit
  logic marker_armed;
  logic [LANES-1:0] marker_seen;
  logic [2*LANES-1:0] marker_age;
  logic marker_evaluate;
  logic watch_enter;
  logic watch_leave;
  logic delivering;
  logic all_marker;

  // First failing lane and slicer of a vector
  logic [3:0] first_lane;
  logic first_slicer;
  logic [2*LANES-1:0] fault_vector;

  assign entering = state != last_state;
  assign count_now = entering ? 16'd0 : count;
  assign timer_now = entering ? 16'd0 : timer;
  assign acknowledged = sideband[SIDEBAND_ACKNOWLEDGE] == sb_request;
  assign sideband_out = {sb_request, 2'd0, sb_slot, sb_idle, sb_pattern};
  assign state_code = state;
  assign all_marker = &marker_now;

  always_comb begin
    first_lane = '0;
    first_slicer = 1'b0;
    for (int s = 2 * LANES - 1; s >= 0; s--) begin
      if (fault_vector[s]) begin
        first_lane = 4'(s / 2);
        first_slicer = (s % 2) == 1;
      end
    end
  end

  // Sweep the coarse phases from the middle of the code range outwards, so that
  // among equally tall windows the phase farthest from both ends is kept.
  always_comb begin
    case (phase_step)
      3'd0: phase_index = 3'd3;
      3'd1: phase_index = 3'd4;
      3'd2: phase_index = 3'd2;
      3'd3: phase_index = 3'd5;
      3'd4: phase_index = 3'd1;
      3'd5: phase_index = 3'd6;
      3'd6: phase_index = 3'd0;
      default: phase_index = 3'd7;
    endcase
  end

  // Drive the lanes
  always_comb begin
    lock_search = state == LOCK_SEARCH;
    clear_search = state == BOOT;
    phase_start = entering && state == LOCK_SEARCH;
    lock_step = state == LOCK_SEARCH && lock_step_words != 0 && count_now == {8'd0, lock_step_words} - 16'd1;
    sweep = state == SWEEP || state == SWEEP_HOLD;
    code_end = state == SWEEP && count_now == {8'd0, dwell_words} - 16'd1;
    lag = settle_words > 8'd16 ? 4'd15 : (settle_words == 8'd0 ? 4'd0 : 4'(settle_words - 8'd1));
    counting = line_valid[lag] && !line_first[lag];
    dwell_end = line_valid[lag] && line_end[lag];
    count_code = line_code[lag];
    count_down = line_down[lag];
    apply_centres = entering && state == SELECT;
    unlock = entering && (state == LOCK_SEARCH || state == RELOCK || state == CHECK_LOCK ||
                          state == SLOT_LOCK || state == TEST);
    go = state == COARSE_MOVE || state == KEPT_MOVE;
    for (int i = 0; i < LANES; i++) begin
      go_code[7*i +: 7] = 7'd8 + 7'd16 * (state == COARSE_MOVE ? {4'd0, phase_index} : {4'd0, kept_phase[3*i +: 3]});
    end
    refine = state == REFINE || state == SLOT_REFINE;
    slot_hop = state == SLOT_REFINE;
    slot_restart = state == SLOT_RESTART && count_now == 16'd0;
    align_search = state == ALIGN;
    count_errors = state == CHECK || state == TEST;
    clear_errors = entering && (state == CHECK || state == TEST);
    link_active = trained && state != IDLE && state != FAIL;
    fault_vector = '0;
    case (state)
      SELECT_CHECK: fault_vector = window_failed;
      RELOCK, CHECK_LOCK, SLOT_LOCK: fault_vector = ~locked;
      CHECK: fault_vector = has_errors;
      COARSE_MOVE, KEPT_MOVE: for (int i = 0; i < LANES; i++) fault_vector[2*i] = !at_target[i];
      REFINE, SLOT_REFINE: for (int i = 0; i < LANES; i++) fault_vector[2*i] = !refine_done[i] || clipped[i];
      ALIGN: for (int i = 0; i < LANES; i++) fault_vector[2*i] = !aligned[i];
      MARKER_WAIT: for (int i = 0; i < LANES; i++) fault_vector[2*i] = !marker_seen[i] || marker_age[2*i +: 2] > 2'd1;
      default: fault_vector = '0;
    endcase
  end

  // Count words in each state
  always_ff @(posedge clock or posedge reset) begin
    if (reset) begin
      last_state <= FAIL;
      timer <= '0;
    end else begin
      last_state <= state;
      timer <= entering ? 16'd1 : (timer == 16'hFFFF ? timer : timer + 16'd1);
    end
  end

  // Delay the sweep record; the first word of each code is not counted, so a lag one word short does no harm.
  // End the phase one word after its last code, so that the lanes keep windows that include that code.
  always_ff @(posedge clock or posedge reset) begin
    if (reset) begin
      phase_end <= 1'b0;
      line_valid <= '0;
      line_first <= '0;
      line_end <= '0;
      line_down <= '0;
      for (int k = 0; k < 16; k++) line_code[k] <= '0;
    end else begin
      phase_end <= dwell_end && count_down && count_code == 7'd0;
      line_valid <= {line_valid[14:0], state == SWEEP};
      line_first <= {line_first[14:0], count_now == 16'd0};
      line_end <= {line_end[14:0], code_end};
      line_down <= {line_down[14:0], sweep_down};
      line_code[0] <= sweep_code;
      for (int k = 1; k < 16; k++) line_code[k] <= line_code[k - 1];
    end
  end

  // Detect markers; a detector is armed when its request is sent
  always_ff @(posedge clock or posedge reset) begin
    if (reset) begin
      marker_seen <= '0;
      marker_age <= '0;
      marker_evaluate <= 1'b0;
      delivering <= 1'b0;
      user_valid <= 1'b0;
    end else begin
      marker_evaluate <= marker_armed && &marker_seen;
      for (int i = 0; i < LANES; i++) begin
        if (!marker_armed) begin
          marker_seen[i] <= 1'b0;
          marker_age[2*i +: 2] <= '0;
        end else if (marker_seen[i]) begin
          if (!(&marker_seen) && marker_age[2*i +: 2] != 2'd3) marker_age[2*i +: 2] <= marker_age[2*i +: 2] + 2'd1;
        end else if (marker_now[i]) begin
          marker_seen[i] <= 1'b1;
        end
      end
      user_valid <= delivering && !(watch_leave && all_marker);
      if (watch_enter && all_marker) delivering <= 1'b1;
      if (watch_leave && all_marker) delivering <= 1'b0;
      if (state == FAIL || state == BOOT) delivering <= 1'b0;
    end
  end

  // Step the bring-up and the link
  always_ff @(posedge clock or posedge reset) begin
    if (reset) begin
      state <= BOOT;
      after_ack <= BOOT;
      count <= '0;
      phase_step <= '0;
      sweep_code <= '0;
      sweep_down <= 1'b0;
      sb_pattern <= PATTERN_ZEROS;
      sb_idle <= 1'b0;
      sb_slot <= 1'b0;
      sb_request <= 1'b0;
      training <= 1'b1;
      trained <= 1'b0;
      track_count <= '0;
      marker_armed <= 1'b0;
      watch_enter <= 1'b0;
      watch_leave <= 1'b0;
      set_delay <= 1'b0;
      delay_value <= '0;
      slicer_enable <= 1'b0;
      link_failed <= 1'b0;
      failed_lane <= '0;
      failed_slicer <= 1'b0;
      candidate_lane <= '0;
      candidate_slicer <= 1'b0;
      fail_cause <= CAUSE_NONE;
      bring_up_words <= '0;
      slots <= '0;
      wraps <= '0;
    end else begin
      set_delay <= 1'b0;
      if (state != FAIL) begin
        candidate_lane <= first_lane;
        candidate_slicer <= first_slicer;
      end
      if (!trained) bring_up_words <= bring_up_words + 1;
      if (watch_enter && all_marker) watch_enter <= 1'b0;
      if (watch_leave && all_marker) watch_leave <= 1'b0;
      count <= count_now + 16'd1;

      case (state)
        BOOT: begin
          training <= 1'b1;
          link_failed <= 1'b0;
          fail_cause <= CAUSE_NONE;
          slicer_enable <= 1'b1;
          phase_step <= '0;
          if (timer_now == 16'd16) begin
            sb_pattern <= PATTERN_PRBS7;
            sb_idle <= 1'b0;
            sb_slot <= 1'b0;
            after_ack <= COARSE_MOVE;
            state <= REQUEST_SEND;
          end
        end

        // Send a request once its fields have settled, wait for its acknowledge, then discard
        REQUEST_SEND: begin
          sb_request <= ~sb_request;
          state <= WAIT_ACK;
        end
        WAIT_ACK: begin
          if (acknowledged) state <= DISCARD;
          else if (timer_now >= timeout_words) begin
            fail_cause <= CAUSE_ACKNOWLEDGE;
            state <= FAIL;
          end
        end
        DISCARD: begin
          if (timer_now >= {8'd0, discard_words}) state <= after_ack;
        end

        // Walk every lane to the coarse phase, then let the last restart settle
        COARSE_MOVE, KEPT_MOVE: begin
          if (!(&at_target)) count <= '0;
          if (&at_target && count_now >= {8'd0, settle_words}) begin
            if (state == COARSE_MOVE) state <= LOCK_SEARCH;
            else state <= RELOCK;
          end else if (timer_now >= timeout_words) begin
            fail_cause <= CAUSE_MOVE;
            state <= FAIL;
          end
        end

        // Step the references until every checker locks, or give the phase up
        LOCK_SEARCH: begin
          if (lock_step) count <= '0;
          if ((&locked && timer_now > {8'd0, settle_words}) || timer_now >= {4'd0, lock_step_words, 4'd0} + 16'd2) begin
            sweep_code <= '0;
            sweep_down <= 1'b0;
            state <= SWEEP_HOLD;
          end
        end

        // Sweep both references of every slicer up over all codes and down again, so that the DAC's lag,
        // which moves every window edge up in one sweep and down in the other, cancels in the centre.
        SWEEP_HOLD: begin
          if (count_now == HOLD_WORDS - 16'd1) state <= SWEEP;
        end
        SWEEP: begin
          if (code_end) begin
            count <= '0;
            if (!sweep_down && sweep_code == 7'd127) begin
              sweep_down <= 1'b1;
              state <= SWEEP_HOLD;
            end else if (sweep_down && sweep_code == 7'd0) begin
              state <= DRAIN;
            end else if (sweep_down) begin
              sweep_code <= sweep_code - 7'd1;
            end else begin
              sweep_code <= sweep_code + 7'd1;
            end
          end
        end
        DRAIN: begin
          if (phase_end) begin
            phase_step <= phase_step + 3'd1;
            if (phase_step == 3'd7) state <= SELECT;
            else state <= COARSE_MOVE;
          end else if (timer_now >= 16'd32) begin
            fail_cause <= CAUSE_MOVE;
            state <= FAIL;
          end
        end

        // Centre the references and check every window at the kept phase
        SELECT: state <= SELECT_CHECK;
        SELECT_CHECK: begin
          if (|window_failed) begin
            fail_cause <= CAUSE_WINDOW;
            state <= FAIL;
          end else begin
            state <= KEPT_MOVE;
          end
        end
        RELOCK, CHECK_LOCK, SLOT_LOCK: begin
          if (&locked && timer_now > {8'd0, settle_words}) begin
            case (state)
              RELOCK: state <= REFINE;
              CHECK_LOCK: state <= CHECK;
              default: state <= SLOT_REFINE;
            endcase
          end else if (timer_now >= timeout_words) begin
            fail_cause <= CAUSE_LOCK;
            state <= FAIL;
          end
        end

        // Refine the deskew on every lane at once
        REFINE, SLOT_REFINE: begin
          if (&refine_done) begin
            if (|clipped) begin
              fail_cause <= CAUSE_DESKEW_RANGE;
              state <= FAIL;
            end else if (state == REFINE) begin
              sb_pattern <= PATTERN_FRAMING;
              after_ack <= ALIGN;
              state <= REQUEST_SEND;
            end else if (|hopped) begin
              wraps <= wraps + 16'd1;
              state <= SLOT_RESTART;
            end else begin
              sb_pattern <= PATTERN_DATA;
              sb_slot <= 1'b0;
              watch_enter <= 1'b1;
              after_ack <= ENTER_DATA;
              state <= REQUEST_SEND;
            end
          end else if (timer_now >= timeout_words) begin
            fail_cause <= CAUSE_REFINE;
            state <= FAIL;
          end
        end

        // Restart every FIFO after a lane moved to the neighbouring eye in a slot, then align again.
        // The slot goes on through word and lane alignment and the PRBS check, so the TX holds user_ready low.
        SLOT_RESTART: begin
          if (count_now >= {8'd0, settle_words}) begin
            sb_pattern <= PATTERN_FRAMING;
            after_ack <= ALIGN;
            state <= REQUEST_SEND;
          end
        end

        // Align words, then lanes
        ALIGN: begin
          if (&aligned) begin
            training <= 1'b0;
            marker_armed <= 1'b1;
            sb_pattern <= PATTERN_MARKER;
            after_ack <= MARKER_WAIT;
            state <= REQUEST_SEND;
          end else if (timer_now >= timeout_words) begin
            fail_cause <= CAUSE_ALIGN;
            state <= FAIL;
          end
        end
        MARKER_WAIT: begin
          if (marker_evaluate) begin
            marker_armed <= 1'b0;
            if (|fault_vector) begin
              fail_cause <= CAUSE_LANE_SKEW;
              state <= FAIL;
            end else begin
              for (int i = 0; i < LANES; i++) delay_value[i] <= marker_age[2*i +: 2] == 2'd1;
              set_delay <= 1'b1;
              sb_pattern <= PATTERN_PRBS7;
              after_ack <= CHECK_LOCK;
              state <= REQUEST_SEND;
            end
          end else if (timer_now >= timeout_words) begin
            fail_cause <= CAUSE_MARKER;
            state <= FAIL;
          end
        end

        // Check PRBS on the aligned words, then hand over to data
        CHECK: begin
          if (|has_errors || !(&locked)) begin
            fail_cause <= CAUSE_CHECK;
            state <= FAIL;
          end else if (timer_now >= check_words) begin
            sb_pattern <= PATTERN_DATA;
            sb_slot <= 1'b0;
            watch_enter <= 1'b1;
            after_ack <= ENTER_DATA;
            state <= REQUEST_SEND;
          end
        end
        ENTER_DATA: begin
          if (delivering) begin
            trained <= 1'b1;
            track_count <= '0;
            state <= ACTIVE;
          end else if (timer_now >= timeout_words) begin
            fail_cause <= CAUSE_DATA;
            state <= FAIL;
          end
        end

        // Serve idle, tracking slots and test patterns
        ACTIVE: begin
          track_count <= track_count + 16'd1;
          if (idle_request) begin
            sb_pattern <= PATTERN_ZEROS;
            sb_idle <= 1'b1;
            watch_leave <= 1'b1;
            after_ack <= IDLE;
            state <= REQUEST_SEND;
          end else if (test_pattern != PATTERN_DATA) begin
            sb_pattern <= test_pattern;
            watch_leave <= 1'b1;
            after_ack <= TEST;
            state <= REQUEST_SEND;
          end else if (track_interval != 0 && track_count >= track_interval) begin
            sb_pattern <= PATTERN_PRBS7;
            sb_slot <= 1'b1;
            watch_leave <= 1'b1;
            after_ack <= SLOT_LOCK;
            slots <= slots + 16'd1;
            state <= REQUEST_SEND;
          end
        end
        IDLE: begin
          slicer_enable <= 1'b0;
          if (!idle_request) begin
            slicer_enable <= 1'b1;
            sb_pattern <= PATTERN_DATA;
            sb_idle <= 1'b0;
            watch_enter <= 1'b1;
            after_ack <= ENTER_DATA;
            state <= REQUEST_SEND;
          end
        end
        TEST: begin
          if (test_pattern == PATTERN_DATA) begin
            sb_pattern <= PATTERN_DATA;
            watch_enter <= 1'b1;
            after_ack <= ENTER_DATA;
            state <= REQUEST_SEND;
          end
        end

        FAIL: begin
          link_failed <= 1'b1;
          if (!link_failed) begin
            failed_lane <= candidate_lane;
            failed_slicer <= candidate_slicer;
          end
          if (retrain) begin
            trained <= 1'b0;
            bring_up_words <= '0;
            state <= BOOT;
          end
        end
        default: state <= FAIL;
      endcase

      if (retrain && state != FAIL) begin
        trained <= 1'b0;
        bring_up_words <= '0;
        marker_armed <= 1'b0;
        state <= BOOT;
      end
    end
  end

endmodule
