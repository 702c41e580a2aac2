// coulane analog lanes, real-number model
`timescale 1ps/1fs

module coulane_analog (
  input  logic         reset,
  output logic         tx_word_clock,
  output logic         tx_clock_2g,
  input  logic [127:0] tx_lane_byte,
  input  logic [15:0]  tx_lane_clock_enable,
  output logic         rx_word_clock,
  output logic         rx_clock_2g,
  output logic [15:0]  rx_lane_clock_2g,
  output logic [127:0] rx_lane_byte,
  input  logic [15:0]  rx_slip,
  input  logic [111:0] rx_deskew_code,
  input  logic [111:0] rx_even_code,
  input  logic [111:0] rx_odd_code,
  input  logic [15:0]  rx_slicer_enable,
  output logic [15:0]  tx_driver_high,
  output logic [15:0]  rx_even_bit,
  output logic [15:0]  rx_odd_bit
);
  localparam int LANES = 16;
  localparam int RING = 64;
  localparam int MAX_TABLE = 512;
  localparam real PERIOD = 125.0;
  localparam real MASTER_START = 100.0;
  // Hold the uncorrected CK high time this long after a slicer enable, the duty loop's settling budget.
  localparam real WAKE_DUTY_SPAN = 200000.0;

  // scalar parameters
  localparam int S_UI = 0, S_HIGH = 1, S_LOW = 2, S_DT = 3, S_POINTS = 4, S_TX_DIVIDER = 5,
                 S_TX_LATENCY = 6, S_ODD_SHIFT = 7, S_SELECTOR = 8, S_RX_CK = 9, S_CK_HIGH = 10,
                 S_CK_HIGH_WAKE = 11, S_RX_COMMON = 12, S_LANE_DIVIDER = 13, S_SETTLE = 14, S_SIGMA = 15,
                 S_DAC_TAU = 16;
  localparam int SCALARS = 17;

  // table parameters
  localparam int T_RISE = 0, T_FALL = 1, T_LOW_RISE = 2, T_LOW_FALL = 3, T_HIGH_RISE = 4,
                 T_HIGH_FALL = 5, T_DESKEW = 6, T_DAC = 7, T_OFFSET_EVEN = 8, T_OFFSET_ODD = 9;
  localparam int T_CK_SKEW = 10;
  localparam int TABLES = 11;

  real scalar_value [2][SCALARS];
  real table_value [2][TABLES][MAX_TABLE];
  int  table_length [TABLES];
  bit  loaded = 0;
  int  parameter_sets = 1;
  bit  absolute_clocks [2] = '{0, 0};
  bit  ramp_refused = 0;
  real ramp_start = 0.0;
  real ramp_span = 0.0;

  // parameter names
  function automatic int scalar_index(string name);
    if (name == "ui_ps") return S_UI;
    if (name == "high_level") return S_HIGH;
    if (name == "low_level") return S_LOW;
    if (name == "step_dt_ps") return S_DT;
    if (name == "step_points") return S_POINTS;
    if (name == "tx_divider_ps") return S_TX_DIVIDER;
    if (name == "tx_latency_ps") return S_TX_LATENCY;
    if (name == "odd_shift_ps") return S_ODD_SHIFT;
    if (name == "selector_to_slicer_ps") return S_SELECTOR;
    if (name == "rx_ck_ps") return S_RX_CK;
    if (name == "ck_high_ps") return S_CK_HIGH;
    if (name == "ck_high_wake_ps") return S_CK_HIGH_WAKE;
    if (name == "rx_common_ps") return S_RX_COMMON;
    if (name == "lane_divider_ps") return S_LANE_DIVIDER;
    if (name == "selector_settle_ps") return S_SETTLE;
    if (name == "offset_sigma_mv") return S_SIGMA;
    if (name == "dac_tau_ps") return S_DAC_TAU;
    return -1;
  endfunction

  function automatic int table_index(string name);
    if (name == "rise_step") return T_RISE;
    if (name == "fall_step") return T_FALL;
    if (name == "couple_low_rise") return T_LOW_RISE;
    if (name == "couple_low_fall") return T_LOW_FALL;
    if (name == "couple_high_rise") return T_HIGH_RISE;
    if (name == "couple_high_fall") return T_HIGH_FALL;
    if (name == "deskew_delay_ps") return T_DESKEW;
    if (name == "dac_level") return T_DAC;
    if (name == "offset_even") return T_OFFSET_EVEN;
    if (name == "offset_odd") return T_OFFSET_ODD;
    if (name == "ck_high_skew_ps") return T_CK_SKEW;
    return -1;
  endfunction

  // Read one parameter file; every name must appear exactly, and a bad line is fatal.
  task automatic read_parameters(input string file, input int set);
    int handle, count, bracket, index, kind, line_number;
    bit scalar_seen [SCALARS];
    bit table_seen [TABLES][MAX_TABLE];
    string line, name, base, digits;
    real value;
    handle = $fopen(file, "r");
    if (handle == 0) $fatal(1, "coulane_analog: cannot open parameter file %s", file);
    for (int k = 0; k < SCALARS; k++) scalar_seen[k] = 0;
    for (int t = 0; t < TABLES; t++) for (int k = 0; k < MAX_TABLE; k++) table_seen[t][k] = 0;
    line_number = 0;
    while (!$feof(handle)) begin
      line = "";
      void'($fgets(line, handle));
      line_number++;
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      count = $sscanf(line, "%s %f", name, value);
      if (count != 2) $fatal(1, "coulane_analog: %s:%0d: cannot parse '%s'", file, line_number, line);

      // Take the flag of absolute clock delays apart, because files with folded delays leave it out.
      if (name == "clock_delays_absolute") begin
        absolute_clocks[set] = value == 1.0;
        continue;
      end

      // split name[index]
      bracket = -1;
      for (int k = 0; k < name.len(); k++) if (name[k] == "[") bracket = k;
      if (bracket < 0) begin
        kind = scalar_index(name);
        if (kind < 0) $fatal(1, "coulane_analog: %s:%0d: unknown parameter %s", file, line_number, name);
        scalar_value[set][kind] = value;
        scalar_seen[kind] = 1;
      end else begin
        base = name.substr(0, bracket - 1);
        digits = name.substr(bracket + 1, name.len() - 2);
        index = digits.atoi();
        kind = table_index(base);
        if (kind < 0 || index < 0 || index >= MAX_TABLE || name[name.len() - 1] != "]")
          $fatal(1, "coulane_analog: %s:%0d: unknown parameter %s", file, line_number, name);
        table_value[set][kind][index] = value;
        table_seen[kind][index] = 1;
      end
    end
    $fclose(handle);

    // check that nothing is missing
    for (int k = 0; k < SCALARS; k++)
      if (!scalar_seen[k]) $fatal(1, "coulane_analog: %s: scalar parameter %0d is missing", file, k);
    // Refuse a second file whose steps have another length or time step, because both share one table length.
    if (set > 0 && (scalar_value[set][S_POINTS] != scalar_value[0][S_POINTS]
                    || scalar_value[set][S_DT] != scalar_value[0][S_DT]))
      $fatal(1, "coulane_analog: %s: step_points and step_dt_ps must equal the first file's", file);
    table_length[T_RISE] = int'(scalar_value[set][S_POINTS]);
    if (table_length[T_RISE] < 2 || table_length[T_RISE] > MAX_TABLE)
      $fatal(1, "coulane_analog: %s: step_points %0d out of range", file, table_length[T_RISE]);
    for (int t = T_FALL; t <= T_HIGH_FALL; t++) table_length[t] = table_length[T_RISE];
    table_length[T_DESKEW] = 128;
    table_length[T_DAC] = 128;
    table_length[T_OFFSET_EVEN] = LANES;
    table_length[T_OFFSET_ODD] = LANES;
    table_length[T_CK_SKEW] = LANES;
    for (int t = 0; t < TABLES; t++)
      for (int k = 0; k < table_length[t]; k++)
        if (!table_seen[t][k]) $fatal(1, "coulane_analog: %s: table %0d entry %0d is missing", file, t, k);
    if (scalar_value[set][S_UI] <= 0.0 || scalar_value[set][S_DT] <= 0.0 || scalar_value[set][S_DAC_TAU] <= 0.0)
      $fatal(1, "coulane_analog: %s: ui_ps, step_dt_ps and dac_tau_ps must be positive", file);
  endtask

  // ramp weight of the second parameter file
  function automatic real ramp_weight(real now);
    if (parameter_sets < 2) return 0.0;
    if (now <= ramp_start) return 0.0;
    if (ramp_span <= 0.0 || now >= ramp_start + ramp_span) return 1.0;
    return (now - ramp_start) / ramp_span;
  endfunction

  function automatic real delay(int kind, real now);
    real weight = ramp_weight(now);
    return scalar_value[0][kind] + weight * (scalar_value[1][kind] - scalar_value[0][kind]);
  endfunction

  function automatic real table_at(int kind, int index, real weight);
    if (weight == 0.0) return table_value[0][kind][index];
    return table_value[0][kind][index] + weight * (table_value[1][kind][index] - table_value[0][kind][index]);
  endfunction

  function automatic real deskew_delay(int code, real now);
    return table_at(T_DESKEW, code, ramp_weight(now));
  endfunction

  function automatic real dac_level(int code, real now);
    return table_at(T_DAC, code, ramp_weight(now));
  endfunction

  // Reference of one slicer (0 even, 1 odd), settling on its code with the DAC's first-order time constant.
  // A code change is taken at the slicer's next decision, at most one clock period late. +dac_settled uses the
  // levels alone. The DAC starts settled on the code of its first decision.
  bit  dac_settled = 0;
  real dac_deviation [LANES][2];
  real dac_changed [LANES][2];
  int  dac_code [LANES][2];
  function automatic real dac_output(int lane, int side, int code, real now);
    real tau = delay(S_DAC_TAU, now);
    if (dac_settled) return dac_level(code, now);
    if (dac_code[lane][side] < 0) dac_code[lane][side] = code;
    if (code != dac_code[lane][side]) begin
      dac_deviation[lane][side] = dac_level(dac_code[lane][side], now) - dac_level(code, now)
        + dac_deviation[lane][side] * $exp(-(now - dac_changed[lane][side]) / tau);
      dac_changed[lane][side] = now;
      dac_code[lane][side] = code;
    end
    return dac_level(code, now) + dac_deviation[lane][side] * $exp(-(now - dac_changed[lane][side]) / tau);
  endfunction

  function automatic real master_edge(int index);
    return MASTER_START + PERIOD * real'(index);
  endfunction

  // step table lookup with linear interpolation, held at its last value
  function automatic real step_value(int kind, real age, real weight);
    real position, lower;
    int below, last;
    last = table_length[kind] - 1;
    position = age / scalar_value[0][S_DT];
    if (position <= 0.0) return 0.0;
    if (position >= real'(last)) return table_at(kind, last, weight);
    below = int'($floor(position));
    lower = table_at(kind, below, weight);
    return lower + (position - real'(below)) * (table_at(kind, below + 1, weight) - lower);
  endfunction

  // launched bits of every lane: step origin at the slicer input and value
  real     bit_time [LANES][RING];
  bit      bit_value [LANES][RING];
  int  bit_count [LANES];
  real     lane_skew [LANES];
  real     offset_even [LANES];
  real     offset_odd [LANES];
  real     ck_skew [LANES];
  real     enable_time [LANES];
  real     slicer_wake_time [LANES];

  // Sum the lane's own steps and, for a neighbour, its coupled steps, at one instant.
  function automatic real lane_response(int lane, real now, int coupling);
    real total, age, window, weight, high, low;
    int first, n;
    bit found, value, previous;
    int rise_kind, fall_kind, slot;
    total = 0.0;
    weight = ramp_weight(now);
    high = delay(S_HIGH, now);
    low = delay(S_LOW, now);
    found = 0;
    window = scalar_value[0][S_DT] * real'(table_length[T_RISE] - 1);
    rise_kind = coupling == 0 ? T_RISE : (coupling < 0 ? T_LOW_RISE : T_HIGH_RISE);
    fall_kind = coupling == 0 ? T_FALL : (coupling < 0 ? T_LOW_FALL : T_HIGH_FALL);
    first = bit_count[lane] > RING ? bit_count[lane] - RING : 0;
    for (n = bit_count[lane] - 1; n >= first; n--) begin
      slot = int'(n % RING);
      if (bit_time[lane][slot] > now) continue;
      age = now - bit_time[lane][slot];
      value = bit_value[lane][slot];
      if (!found && coupling == 0)
        total += value ? high : low;
      found = 1;
      if (age >= window || n == first) break;
      previous = bit_value[lane][int'((n - 1) % RING)];
      if (value == previous) continue;
      if (coupling == 0)
        total += value ? step_value(T_RISE, age, weight) - table_at(T_RISE, table_length[T_RISE] - 1, weight)
                       : step_value(T_FALL, age, weight) - table_at(T_FALL, table_length[T_FALL] - 1, weight);
      else
        total += value ? step_value(rise_kind, age, weight) : step_value(fall_kind, age, weight);
    end
    if (!found && coupling == 0) total = low;
    return total;
  endfunction

  // Lane i-1 couples through the low-side aggressor line and lane i+1 through the high side.
  function automatic real slicer_input(int lane, real now);
    real total = lane_response(lane, now, 0);
    if (lane > 0) total += lane_response(lane - 1, now, -1);
    if (lane < LANES - 1) total += lane_response(lane + 1, now, 1);
    return total;
  endfunction

  // level at the selector output, for the idle check
  function automatic bit driver_level(int lane, real now);
    int first = bit_count[lane] > RING ? bit_count[lane] - RING : 0;
    for (int n = bit_count[lane] - 1; n >= first; n--)
      if (bit_time[lane][int'(n % RING)] - delay(S_SELECTOR, now) <= now) return bit_value[lane][int'(n % RING)];
    return 0;
  endfunction

  // load parameters and plusargs
  int  tx_phase = 0, rx_phase = 0, lane_phase [LANES];
  initial begin
    string file, name;
    real value;
    int number;
    if (!$value$plusargs("params=%s", file)) $fatal(1, "coulane_analog: no +params=FILE");
    read_parameters(file, 0);
    if ($value$plusargs("params_end=%s", file)) begin
      read_parameters(file, 1);
      parameter_sets = 2;
      if (!$value$plusargs("ramp_start_ps=%f", ramp_start)) $fatal(1, "coulane_analog: no +ramp_start_ps");
      if (!$value$plusargs("ramp_span_ps=%f", ramp_span)) $fatal(1, "coulane_analog: no +ramp_span_ps");

      // Refuse the ramp where a clock delay may be folded into one period, since it would then move by its
      // folded change, not its true one. The testbench counts the refusal as a failure.
      if (!absolute_clocks[0] || !absolute_clocks[1]) begin
        $display("coulane_analog: ramp refused: it needs clock_delays_absolute 1 in both parameter files");
        ramp_refused = 1;
        parameter_sets = 1;
      end
    end
    dac_settled = $test$plusargs("dac_settled");
    void'($value$plusargs("tx_phase=%d", tx_phase));
    void'($value$plusargs("rx_phase=%d", rx_phase));
    number = 0;
    void'($value$plusargs("lane_phase=%d", number));
    for (int i = 0; i < LANES; i++) begin
      lane_phase[i] = number;
      lane_skew[i] = 0.0;
      offset_even[i] = table_value[0][T_OFFSET_EVEN][i] * 1e-3;
      offset_odd[i] = table_value[0][T_OFFSET_ODD][i] * 1e-3;
      ck_skew[i] = table_value[0][T_CK_SKEW][i];
      enable_time[i] = -1e9;
      slicer_wake_time[i] = -1e9;
      bit_count[i] = 0;
      for (int side = 0; side < 2; side++) begin
        dac_deviation[i][side] = 0.0;
        dac_changed[i][side] = 0.0;
        dac_code[i][side] = -1;
      end
    end

    // per-lane overrides
    for (int i = 0; i < LANES; i++) begin
      name = $sformatf("lane_phase%0d=%%d", i);
      if ($value$plusargs(name, number)) lane_phase[i] = number;
      name = $sformatf("skew_ps%0d=%%f", i);
      if ($value$plusargs(name, value)) lane_skew[i] = value;
      name = $sformatf("offset_even%0d=%%f", i);
      if ($value$plusargs(name, value)) offset_even[i] = value * 1e-3;
      name = $sformatf("offset_odd%0d=%%f", i);
      if ($value$plusargs(name, value)) offset_odd[i] = value * 1e-3;
    end
    loaded = 1;
  end

  // TX dividers and serialiser capture
  logic [63:0] lfsr = 64'h1;
  initial begin
    int count;
    real now, word_start;
    int m;
    tx_word_clock = 0;
    tx_clock_2g = 0;
    wait (loaded);
    count = tx_phase - 1;
    word_start = 0.0;
    for (m = 0; ; m++) begin
      now = master_edge(m) + delay(S_TX_DIVIDER, $realtime);
      if (now > $realtime) #(now - $realtime);
      if (reset) begin
        count = (tx_phase + 7) % 8;
        tx_word_clock = 0;
        tx_clock_2g = 0;
        continue;
      end
      count = (count + 1) % 8;
      tx_word_clock = count < 4;
      tx_clock_2g = (count % 4) < 2;
      if (count % 4 == 0) word_start = $realtime;

      // Capture at the 2 GHz falling edge, mid-way through the RTL flops' byte.
      if (count % 4 == 2) capture(word_start);
    end
  end

  task automatic capture(real word_start);
    real boundary, latency, odd_shift, settle;
    bit value;
    latency = delay(S_TX_LATENCY, $realtime);
    odd_shift = delay(S_ODD_SHIFT, $realtime);
    settle = scalar_value[0][S_SETTLE];
    for (int i = 0; i < LANES; i++) begin
      if (!tx_lane_clock_enable[i]) continue;
      for (int j = 0; j < 8; j++) begin
        boundary = word_start + latency + scalar_value[0][S_UI] * j + (j % 2 == 1 ? odd_shift : 0.0) + lane_skew[i];
        value = tx_lane_byte[8 * i + j];

        // Garble bits that pass the selector before its clock bias has settled after wake.
        if (boundary - delay(S_SELECTOR, $realtime) < enable_time[i] + settle) begin
          lfsr = {lfsr[62:0], lfsr[63] ^ lfsr[62] ^ lfsr[60] ^ lfsr[59]};
          value = value ^ lfsr[0];
        end
        bit_time[i][int'(bit_count[i] % RING)] = boundary;
        bit_value[i][int'(bit_count[i] % RING)] = value;
        bit_count[i]++;
      end
    end
  endtask

  // RX common dividers from the received clock before deskew
  initial begin
    int count;
    real now;
    int m;
    rx_word_clock = 0;
    rx_clock_2g = 0;
    wait (loaded);
    count = rx_phase - 1;
    for (m = 0; ; m++) begin
      now = master_edge(m) + delay(S_RX_COMMON, $realtime);
      if (now > $realtime) #(now - $realtime);
      if (reset) begin
        count = (rx_phase + 7) % 8;
        rx_word_clock = 0;
        rx_clock_2g = 0;
        continue;
      end
      count = (count + 1) % 8;
      rx_word_clock = count < 4;
      rx_clock_2g = (count % 4) < 2;
    end
  end

  // driver level observation
  initial begin
    tx_driver_high = '0;
    wait (loaded);
    forever begin
      #(PERIOD);
      for (int i = 0; i < LANES; i++) tx_driver_high[i] = driver_level(i, $realtime);
    end
  end

  // per-lane gating, slicers, lane divider and deserialiser
  logic       lane_clock [LANES];
  logic [7:0] lane_byte [LANES];
  logic [7:0] byte_next [LANES];
  logic       even_bit [LANES];
  logic       odd_bit [LANES];
  int         slip_requests [LANES];

  for (genvar i = 0; i < LANES; i++) begin : lanes
    assign rx_lane_clock_2g[i] = lane_clock[i];
    assign rx_lane_byte[8 * i +: 8] = lane_byte[i];
    assign rx_even_bit[i] = even_bit[i];
    assign rx_odd_bit[i] = odd_bit[i];

    initial slip_requests[i] = 0;
    always @(posedge rx_slip[i]) slip_requests[i]++;
    always @(posedge rx_slicer_enable[i]) slicer_wake_time[i] = $realtime;
    always @(posedge tx_lane_clock_enable[i]) enable_time[i] = $realtime;

    // Drop bits that had not reached the selector when the gate closed; the driver keeps the last one.
    always @(negedge tx_lane_clock_enable[i]) begin
      while (bit_count[i] > 0
             && bit_time[i][int'((bit_count[i] - 1) % RING)] - delay(S_SELECTOR, $realtime) > $realtime)
        bit_count[i]--;
    end

    initial begin
      int count, code, slips_taken;
      real now, last_ck, high_time, level, reference, divider_delay;
      logic [7:0] history;
      int m;
      lane_clock[i] = 0;
      lane_byte[i] = '0;
      even_bit[i] = 0;
      odd_bit[i] = 0;
      history = '0;
      slips_taken = 0;
      wait (loaded);
      count = lane_phase[i] - 1;
      last_ck = -1e9;
      for (m = 0; ; m++) begin
        code = int'(rx_deskew_code[7 * i +: 7]);
        now = master_edge(m) + delay(S_RX_CK, $realtime) + deskew_delay(code, $realtime);
        if (now < $realtime || now < last_ck + PERIOD / 2) continue;
        #(now - $realtime);
        last_ck = now;

        // lane divider by 4; a slip holds the count for one CK edge
        if (reset) begin
          count = (lane_phase[i] + 3) % 4;
          slips_taken = slip_requests[i];
          lane_clock[i] = 0;
        end else if (slips_taken != slip_requests[i]) begin
          slips_taken++;
        end else begin
          count = (count + 1) % 4;
          divider_delay = delay(S_LANE_DIVIDER, $realtime);
          if (count == 0)
            fork
              #(divider_delay) lane_clock[i] = 1'b1;
            join_none
          if (count == 2) begin
            byte_next[i] = history;
            fork
              #(divider_delay) lane_clock[i] = 1'b0;
              #(divider_delay + 20.0) lane_byte[i] = byte_next[i];
            join_none
          end
        end

        // even slicer at CK rising
        if (rx_slicer_enable[i]) begin
          level = slicer_input(i, $realtime);
          reference = dac_output(i, 0, int'(rx_even_code[7 * i +: 7]), $realtime) + offset_even[i];
          even_bit[i] = level > reference;
        end
        history = {even_bit[i], history[7:1]};

        // odd slicer at CKB rising
        high_time = $realtime < slicer_wake_time[i] + WAKE_DUTY_SPAN ? scalar_value[0][S_CK_HIGH_WAKE]
                                                                     : delay(S_CK_HIGH, $realtime);
        #(high_time + ck_skew[i]);
        if (rx_slicer_enable[i]) begin
          level = slicer_input(i, $realtime);
          reference = dac_output(i, 1, int'(rx_odd_code[7 * i +: 7]), $realtime) + offset_odd[i];
          odd_bit[i] = level > reference;
        end
        history = {odd_bit[i], history[7:1]};
      end
    end
  end

  // slicer input record of one lane, for the eye, from the testbench's trigger on
  bit  eye_trigger = 0;
  real eye_from = 0.0, eye_to = -1.0;
  initial begin
    string file;
    int lane, handle;
    real span, step;
    wait (loaded);
    if ($value$plusargs("eye_file=%s", file)) begin
      lane = 7;
      step = 1.0;
      void'($value$plusargs("eye_lane=%d", lane));
      if (!$value$plusargs("eye_span_ps=%f", span)) $fatal(1, "coulane_analog: +eye_file needs +eye_span_ps");
      void'($value$plusargs("eye_step_ps=%f", step));
      handle = $fopen(file, "w");
      if (handle == 0) $fatal(1, "coulane_analog: cannot write %s", file);
      $fdisplay(handle, "time v(slicer_in)");
      wait (eye_trigger);
      eye_from = $realtime;
      eye_to = eye_from + span;
      while ($realtime <= eye_to) begin
        $fdisplay(handle, "%.6e %.6e", $realtime * 1e-12, slicer_input(lane, $realtime));
        #(step);
      end
      $fclose(handle);
    end
  end

  // bits launched on the eye lane inside the record, with their step origins
  initial begin
    string file;
    int lane, handle, written;
    wait (loaded);
    if ($value$plusargs("eye_bits=%s", file)) begin
      lane = 7;
      void'($value$plusargs("eye_lane=%d", lane));
      handle = $fopen(file, "w");
      if (handle == 0) $fatal(1, "coulane_analog: cannot write %s", file);
      wait (eye_trigger);
      written = bit_count[lane] > RING / 2 ? bit_count[lane] - RING / 2 : 0;
      while (eye_to < 0.0 || $realtime <= eye_to + 4000.0) begin
        #(PERIOD * 4);
        // Write each bit once it is older than the capture pipeline, so a gated lane's dropped bits never appear.
        while (written < bit_count[lane] - 16) begin
          if (bit_time[lane][written % RING] >= eye_from && bit_time[lane][written % RING] <= eye_to)
            $fdisplay(handle, "%.6e %0d", bit_time[lane][written % RING] * 1e-12, bit_value[lane][written % RING]);
          written++;
        end
      end
      $fclose(handle);
    end
  end
endmodule
