// RX register block
`timescale 1ps/1fs

module rx_registers #(
  parameter int LANES = 16
) (
  input  logic                word_clock,
  input  logic                reset,
  input  logic [7:0]          reg_address,
  input  logic                reg_write,
  input  logic [31:0]         reg_write_data,
  output logic [31:0]         reg_read_data,

  // Settings
  output logic                retrain,
  output logic [2:0]          test_pattern,
  output logic [6:0]          lock_start_code,
  output logic [7:0]          settle_words,
  output logic [7:0]          dwell_words,
  output logic [7:0]          lock_step_words,
  output logic [7:0]          discard_words,
  output logic [15:0]         timeout_words,
  output logic [15:0]         check_words,
  output logic [15:0]         track_interval,

  // Status
  input  logic [4:0]          state_code,
  input  logic                link_active,
  input  logic                link_failed,
  input  logic [3:0]          failed_lane,
  input  logic                failed_slicer,
  input  logic [3:0]          fail_cause,
  input  logic [15:0]         slots,
  input  logic [15:0]         wraps,
  input  logic [31:0]         bring_up_words,

  // Lane registers
  output logic [LANES-1:0]    read_select,
  output logic [1:0]          read_field,
  input  logic [32*LANES-1:0] lane_read_data
);

  // Register addresses; the lane registers take the lane number in their low four bits
  localparam logic [7:0] CONTROL = 8'h00;
  localparam logic [7:0] STATUS = 8'h01;
  localparam logic [7:0] SEARCH = 8'h02;
  localparam logic [7:0] TIMING = 8'h03;
  localparam logic [7:0] CHECK = 8'h04;
  localparam logic [7:0] BRING_UP = 8'h05;
  localparam logic [7:0] WRAPS = 8'h06;
  localparam logic [3:0] LANE_CODES = 4'h1;
  localparam logic [3:0] LANE_ERRORS = 4'h2;
  localparam logic [3:0] LANE_RANGE = 4'h3;

  logic [31:0] lane_data;
  logic [31:0] local_data;
  logic lane_read;

  // Select one lane, which drives its register and leaves the others at zero
  always_comb begin
    read_select = '0;
    if (reg_address[7:6] == 2'd0 && reg_address[5:4] != 2'd0) read_select[reg_address[3:0]] = 1'b1;
  end
  assign read_field = reg_address[5:4];

  always_comb begin
    lane_data = '0;
    for (int i = 0; i < LANES; i++) lane_data |= lane_read_data[32*i +: 32];
  end

  // Pass a lane register straight from the lane's own read register. A second register here would leave
  // the select, the lane's multiplexer and the return less than a word clock between them.
  assign reg_read_data = lane_read ? lane_data : local_data;

  // Write the settings; retrain is a one-clock pulse
  always_ff @(posedge word_clock or posedge reset) begin
    if (reset) begin
      retrain <= 1'b0;
      test_pattern <= '0;
      lock_start_code <= 7'd40;
      settle_words <= 8'd6;
      dwell_words <= 8'd4;
      lock_step_words <= 8'd4;
      discard_words <= 8'd5;
      timeout_words <= 16'd4096;
      check_words <= 16'd64;
      track_interval <= 16'd0;
    end else begin
      retrain <= 1'b0;
      if (reg_write) begin
        case (reg_address)
          CONTROL: begin
            retrain <= reg_write_data[0];
            test_pattern <= reg_write_data[3:1];
          end
          SEARCH: begin
            lock_start_code <= reg_write_data[6:0];
            settle_words <= reg_write_data[15:8];
            dwell_words <= reg_write_data[23:16];
            lock_step_words <= reg_write_data[31:24];
          end
          TIMING: begin
            discard_words <= reg_write_data[7:0];
            timeout_words <= reg_write_data[31:16];
          end
          CHECK: begin
            check_words <= reg_write_data[15:0];
            track_interval <= reg_write_data[31:16];
          end
          default: ;
        endcase
      end
    end
  end

  // Read one clock after the address
  always_ff @(posedge word_clock or posedge reset) begin
    if (reset) begin
      local_data <= '0;
      lane_read <= 1'b0;
    end else begin
      local_data <= '0;
      lane_read <= 1'b0;
      case (reg_address[7:4])
        4'h0: begin
          case (reg_address)
            CONTROL: local_data <= {28'd0, test_pattern, 1'b0};
            STATUS: local_data <= {slots, fail_cause, failed_slicer, failed_lane, link_failed, link_active, state_code};
            SEARCH: local_data <= {lock_step_words, dwell_words, settle_words, 1'b0, lock_start_code};
            TIMING: local_data <= {timeout_words, 8'd0, discard_words};
            CHECK: local_data <= {track_interval, check_words};
            BRING_UP: local_data <= bring_up_words;
            WRAPS: local_data <= {16'd0, wraps};
            default: ;
          endcase
        end
        LANE_CODES, LANE_ERRORS, LANE_RANGE: lane_read <= 1'b1;
        default: ;
      endcase
    end
  end

endmodule
