// Reference search for one lane's two slicers
`timescale 1ps/1fs

module reference_search (
  input  logic       clock,
  input  logic       reset,
  input  logic       clear,
  input  logic [6:0] lock_start_code,
  input  logic       lock_search,
  input  logic       lock_step,
  input  logic       sweep,
  input  logic [6:0] sweep_code,
  input  logic       counting,
  input  logic [6:0] count_code,
  input  logic       count_down,
  input  logic       dwell_end,
  input  logic       phase_start,
  input  logic       phase_end,
  input  logic [2:0] phase_index,
  input  logic       apply_centres,
  input  logic [1:0] locked,
  input  logic [1:0] has_errors,
  output logic [6:0] even_code,
  output logic [6:0] odd_code,
  output logic [2:0] kept_phase,
  output logic [1:0] window_failed
);

  logic [6:0] run_start [2];
  logic [7:0] run_length [2];
  logic [6:0] best_start [2][2];
  logic [7:0] best_length [2][2];
  logic [6:0] kept_centre [2];
  logic [1:0] kept_clipped;
  logic [1:0] code_error;
  logic [8:0] window_height [2];
  logic [8:0] phase_height;
  logic [8:0] kept_height;
  logic [6:0] phase_centre [2];
  logic [1:0] phase_clipped;
  logic [9:0] edge_sum [2];
  logic first_down;
  logic kept_any;

  // Take each slicer's centre as the mean of its up and down windows' four edges, rounded to the nearest
  // code. A window is clipped where the up sweep's starts at code 0 or the down sweep's at code 127, the
  // two ends that a held code reaches settled.
  always_comb begin
    for (int s = 0; s < 2; s++) begin
      window_height[s] = {1'b0, best_length[s][0]} + {1'b0, best_length[s][1]};
      edge_sum[s] = {2'b0, best_start[s][0], 1'b0} + {2'b0, best_length[s][0]}
                  + {2'b0, best_start[s][1], 1'b0} - {2'b0, best_length[s][1]} + 10'd2;
      phase_centre[s] = edge_sum[s][8:2];
      phase_clipped[s] = best_length[s][0] == 0 || best_length[s][1] == 0 ||
                         best_start[s][0] == 7'd0 || best_start[s][1] == 7'd127;
    end
    phase_height = window_height[0] < window_height[1] ? window_height[0] : window_height[1];
  end
  assign first_down = count_down && count_code == 7'd127;

  always_ff @(posedge clock or posedge reset) begin
    if (reset) begin
      even_code <= 7'd0;
      odd_code <= 7'd0;
      kept_phase <= '0;
      kept_height <= '0;
      kept_any <= 1'b0;
      window_failed <= '0;
      code_error <= '0;
      for (int s = 0; s < 2; s++) begin
        run_start[s] <= '0;
        run_length[s] <= '0;
        kept_centre[s] <= '0;
        kept_clipped[s] <= 1'b0;
        for (int d = 0; d < 2; d++) begin
          best_start[s][d] <= '0;
          best_length[s][d] <= '0;
        end
      end
    end else begin

      // Step each unlocked slicer's reference until its checker locks
      if (lock_search) begin
        if (phase_start) begin
          even_code <= lock_start_code;
          odd_code <= lock_start_code;
        end else if (lock_step) begin
          if (!locked[0]) even_code <= even_code + 7'd8;
          if (!locked[1]) odd_code <= odd_code + 7'd8;
        end
      end

      // Sweep both references together
      if (sweep) begin
        even_code <= sweep_code;
        odd_code <= sweep_code;
      end

      // Collect errors over the dwell; an unlocked checker counts as failing
      if (counting) code_error <= code_error | has_errors | ~locked;

      // Track the longest error-free run of codes in each direction; a run starts at its first code swept,
      // the lowest going up and the highest going down
      if (phase_start) begin
        for (int s = 0; s < 2; s++) begin
          run_length[s] <= '0;
          for (int d = 0; d < 2; d++) begin
            best_length[s][d] <= '0;
            best_start[s][d] <= '0;
          end
        end
        code_error <= '0;
      end else if (dwell_end) begin
        for (int s = 0; s < 2; s++) begin
          if (code_error[s] || (counting && (has_errors[s] || !locked[s]))) begin
            run_length[s] <= '0;
          end else if (run_length[s] == 0 || first_down) begin
            run_start[s] <= count_code;
            run_length[s] <= 8'd1;
            if (best_length[s][count_down] == 0) begin
              best_length[s][count_down] <= 8'd1;
              best_start[s][count_down] <= count_code;
            end
          end else begin
            run_length[s] <= run_length[s] + 8'd1;
            if (run_length[s] + 8'd1 > best_length[s][count_down]) begin
              best_length[s][count_down] <= run_length[s] + 8'd1;
              best_start[s][count_down] <= run_start[s];
            end
          end
        end
        code_error <= '0;
      end

      // Keep the coarse phase with the tallest windows; keep the first one in any case,
      // so that a slicer with no window anywhere is told apart from its neighbour.
      if (clear) begin
        kept_any <= 1'b0;
        kept_height <= '0;
      end else if (phase_end && (phase_height > kept_height || !kept_any)) begin
        kept_any <= 1'b1;
        kept_height <= phase_height;
        kept_phase <= phase_index;
        for (int s = 0; s < 2; s++) begin
          kept_centre[s] <= phase_centre[s];
          kept_clipped[s] <= phase_clipped[s];
        end
      end

      // Centre each reference, and fail a window that is empty or clipped
      if (apply_centres) begin
        even_code <= kept_centre[0];
        odd_code <= kept_centre[1];
        window_failed <= kept_clipped;
      end
    end
  end

endmodule
