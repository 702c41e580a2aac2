// TX register block
`timescale 1ps/1fs

module tx_registers (
  input  logic        word_clock,
  input  logic        reset,
  input  logic [7:0]  reg_address,
  input  logic        reg_write,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [31:0] reg_write_data,
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [31:0] reg_read_data,
  output logic [7:0]  flush_words,
  output logic [7:0]  wake_words,
  input  logic [2:0]  pattern,
  input  logic [2:0]  state_code,
  input  logic        user_ready,
  input  logic        gated,
  input  logic [31:0] accepted_words,
  input  logic [7:0]  sideband_in,
  input  logic [7:0]  sideband_out
);

  // Register addresses
  localparam logic [7:0] CONTROL = 8'h00;
  localparam logic [7:0] STATUS = 8'h01;
  localparam logic [7:0] ACCEPTED = 8'h02;
  localparam logic [7:0] SIDEBAND = 8'h03;

  // Write the control register
  always_ff @(posedge word_clock or posedge reset) begin
    if (reset) begin
      flush_words <= 8'd4;
      wake_words <= 8'd12;
    end else if (reg_write && reg_address == CONTROL) begin
      flush_words <= reg_write_data[7:0];
      wake_words <= reg_write_data[15:8];
    end
  end

  // Read one clock after the address
  always_ff @(posedge word_clock or posedge reset) begin
    if (reset) begin
      reg_read_data <= '0;
    end else begin
      case (reg_address)
        CONTROL: reg_read_data <= {16'd0, wake_words, flush_words};
        STATUS: reg_read_data <= {24'd0, gated, user_ready, state_code, pattern};
        ACCEPTED: reg_read_data <= accepted_words;
        SIDEBAND: reg_read_data <= {16'd0, sideband_out, sideband_in};
        default: reg_read_data <= '0;
      endcase
    end
  end

endmodule
