// Deskew code walk and refine for one lane
`timescale 1ps/1fs

module deskew_search (
  input  logic       clock,
  input  logic       reset,
  input  logic       go,
  input  logic [6:0] go_code,
  input  logic       refine,
  input  logic       hop,
  input  logic       lane_error,
  input  logic       restarted,
  input  logic [7:0] settle_words,
  input  logic [7:0] dwell_words,
  output logic [6:0] code,
  output logic       at_target,
  output logic       done,
  output logic [6:0] low,
  output logic [6:0] high,
  output logic       clipped,
  output logic       hopped,
  output logic       relock
);

  typedef enum logic [2:0] {IDLE, STEP, CHECK, WALK, NEXT, CENTRE} state_t;

  // Stages of a refine: the edges around the start code, then the neighbouring eye where one edge is clipped
  typedef enum logic [2:0] {FIND_LOW, FIND_HIGH, NEXT_LOW_UP, NEXT_HIGH_UP, NEXT_HIGH_DOWN, NEXT_LOW_DOWN} stage_t;

  state_t state;
  stage_t stage;
  logic [6:0] origin;
  logic [6:0] target;
  logic [7:0] count;
  logic failed;
  logic upward;
  logic want_error;
  logic at_end;
  logic low_clipped;
  logic [7:0] wait_words;
  logic extend;
  logic [1:0] clean_run;
  logic [6:0] first_width;
  logic [6:0] new_width;
  logic [7:0] sum;
  logic [6:0] centre;

  assign at_target = code == target;

  // Relock the checkers at every step across a gap, because the slicers may now sample other bits.
  // The check then waits four more words for the lock, and so does a check that a FIFO restart relocked.
  assign relock = state == STEP && !want_error;
  assign wait_words = (want_error && !extend) ? settle_words : settle_words + 8'd4;
  assign sum = {1'b0, low} + {1'b0, high};
  assign centre = 7'(sum >> 1);
  assign new_width = stage == NEXT_HIGH_UP ? target - 7'd1 - low : high - target - 7'd1;

  // Move the code one step a word clock, and refine from where it stands
  always_ff @(posedge clock or posedge reset) begin
    if (reset) begin
      state <= IDLE;
      stage <= FIND_LOW;
      code <= 7'd64;
      target <= 7'd64;
      origin <= '0;
      count <= '0;
      failed <= 1'b0;
      extend <= 1'b0;
      clean_run <= '0;
      first_width <= '0;
      upward <= 1'b0;
      want_error <= 1'b1;
      at_end <= 1'b0;
      low_clipped <= 1'b0;
      done <= 1'b0;
      low <= '0;
      high <= 7'd127;
      clipped <= 1'b0;
      hopped <= 1'b0;
    end else begin
      if (code < target) code <= code + 7'd1;
      else if (code > target) code <= code - 7'd1;

      case (state)
        IDLE: begin
          if (go) target <= go_code;
          if (refine && !done) begin
            origin <= code;
            target <= code;
            clipped <= 1'b0;
            hopped <= 1'b0;
            low_clipped <= 1'b0;
            clean_run <= '0;
            stage <= FIND_LOW;
            upward <= 1'b0;
            want_error <= 1'b1;
            state <= STEP;
          end
          if (!refine) done <= 1'b0;
        end

        // Scan one code at a time until the check gives the wanted result or the range ends
        STEP: begin
          if (upward ? target == 7'd127 : target == 7'd0) begin
            at_end <= 1'b1;
            state <= NEXT;
          end else begin
            target <= upward ? target + 7'd1 : target - 7'd1;
            count <= '0;
            failed <= 1'b0;
            extend <= 1'b0;
            state <= CHECK;
          end
        end
        CHECK: begin
          if (restarted) begin
            count <= '0;
            failed <= 1'b0;
            extend <= 1'b1;
          end else if (at_target) begin
            count <= count + 8'd1;
            if (count >= wait_words) failed <= failed | lane_error;
            if (count == wait_words + dwell_words) begin
              // Take an edge of the next eye only after four clean codes in a row,
              // because a code at the edge of an eye can pass one short check.
              if (want_error ? (failed || lane_error) : (!failed && !lane_error && clean_run == 2'd3)) begin
                at_end <= 1'b0;
                clean_run <= '0;
                state <= NEXT;
              end else begin
                clean_run <= (failed || lane_error) ? 2'd0 : clean_run + 2'd1;
                state <= STEP;
              end
            end
          end
        end

        // Act on the end of a scan
        NEXT: begin
          case (stage)
            FIND_LOW: begin
              low <= at_end ? 7'd0 : target + 7'd1;
              low_clipped <= at_end;
              target <= origin;
              stage <= FIND_HIGH;
              upward <= 1'b1;
              state <= WALK;
            end
            FIND_HIGH: begin
              high <= at_end ? 7'd127 : target - 7'd1;
              // Look for the neighbouring eye only where a FIFO restart and word alignment follow
              if (hop && low_clipped && !at_end) begin
                first_width <= target - 7'd1;
                hopped <= 1'b1;
                stage <= NEXT_LOW_UP;
                want_error <= 1'b0;
                state <= STEP;
              end else if (hop && at_end && !low_clipped) begin
                first_width <= 7'd127 - low;
                hopped <= 1'b1;
                target <= low == 0 ? 7'd0 : low - 7'd1;
                stage <= NEXT_HIGH_DOWN;
                upward <= 1'b0;
                want_error <= 1'b0;
                state <= WALK;
              end else begin
                clipped <= low_clipped || at_end;
                state <= CENTRE;
              end
            end
            // A new eye clipped at the far end is kept only where more of it lies inside the range, in training
            // and in a slot alike. Where the line covers less than one UI more than the eye, as at ff and at ff
            // hot at the low supply, both eyes can be clipped at once, and the wider part is the best there is.
            NEXT_LOW_UP: begin
              if (at_end) begin
                low <= 7'd0;
                high <= first_width;
                hopped <= 1'b0;
                state <= CENTRE;
              end else begin
                low <= target - 7'd3;
                low_clipped <= 1'b0;
                stage <= NEXT_HIGH_UP;
                want_error <= 1'b1;
                state <= STEP;
              end
            end
            // Scan on where the new eye is less than half as wide as the clipped one, because
            // an edge code that failed once inside the clipped eye can start a false one.
            NEXT_HIGH_UP: begin
              high <= at_end ? 7'd127 : target - 7'd1;
              if (!at_end && new_width < (first_width >> 1)) begin
                stage <= NEXT_LOW_UP;
                want_error <= 1'b0;
                state <= STEP;
              end else begin
                if (at_end && 7'd127 - low <= first_width) begin
                  low <= 7'd0;
                  high <= first_width;
                  hopped <= 1'b0;
                end
                state <= CENTRE;
              end
            end
            NEXT_HIGH_DOWN: begin
              if (at_end) begin
                low <= 7'd127 - first_width;
                high <= 7'd127;
                hopped <= 1'b0;
                state <= CENTRE;
              end else begin
                high <= target + 7'd3;
                stage <= NEXT_LOW_DOWN;
                want_error <= 1'b1;
                state <= STEP;
              end
            end
            default: begin
              low <= at_end ? 7'd0 : target + 7'd1;
              if (!at_end && new_width < (first_width >> 1)) begin
                stage <= NEXT_HIGH_DOWN;
                want_error <= 1'b0;
                state <= STEP;
              end else begin
                if (at_end && high <= first_width) begin
                  low <= 7'd127 - first_width;
                  high <= 7'd127;
                  hopped <= 1'b0;
                end
                state <= CENTRE;
              end
            end
          endcase
        end

        // Walk back without checking, then scan on
        WALK: begin
          if (at_target) state <= STEP;
        end
        CENTRE: begin
          target <= centre;
          if (code == centre && target == centre) begin
            done <= 1'b1;
            state <= IDLE;
          end
        end
        default: state <= IDLE;
      endcase
    end
  end

`ifndef SYNTHESIS
  logic [6:0] last_code;
  logic last_valid;

  // Check that the code never moves by more than one step
  always @(posedge clock or posedge reset) begin
    if (reset) begin
      last_code <= 7'd64;
      last_valid <= 1'b0;
    end else begin
      last_code <= code;
      last_valid <= 1'b1;
      if (last_valid) begin
        assert (code == last_code || code == last_code + 7'd1 || code == last_code - 7'd1)
          else $error("deskew code jumped from %0d to %0d", last_code, code);
      end
    end
  end
`endif

endmodule
