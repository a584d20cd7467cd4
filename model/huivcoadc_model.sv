// Real-number model of the ring oscillator ADC
`timescale 1ns/1fs

module huivcoadc_model (
  input  logic        clk,
  input  logic        rst_n,
  output logic [8:0]  code,
  output logic        ovr,
  output logic [14:0] sel_p,
  output logic [14:0] sel_n
);
  localparam int  ELEMENTS = 15;
  localparam int  TABLE_MAX = 64;
  localparam int  WORDS_MAX = TABLE_MAX + 2;
  localparam real STATES = 22.0;
  localparam real HALF_CYCLE = 11.0;
  localparam real EDGE_TOLERANCE = 1.0e-3;
  localparam real LONGEST_WAIT = 1.0e-6;
  localparam real TIME_RESOLUTION = 5.0e-15;
  localparam real SETTLED = 1.0e-6;

  // Differential input in volts, written by the testbench
  real vin = 0.0;

  // Block parameters, index 0 is the P side and 1 the N side
  real vcm;
  real vref;
  real rin [0:1];
  real g_high [0:1][0:ELEMENTS-1];
  real g_low [0:1][0:ELEMENTS-1];
  real ctrl_delay;
  real tap_delay;
  real decision_delay;
  real noise_uvrms;
  real jitter_uvrms;
  real band_hz;
  real sample_rate;
  int  table_size;
  real tune_vd [0:TABLE_MAX-1];
  real tune_f [0:1][0:TABLE_MAX-1];

  // Loop state, times in seconds
  real    last_time = 0.0;
  real    tau;
  real    ctrl_lag;
  real    ctrl_target;
  real    rin_p;
  real    rin_n;
  real    noise_sample = 0.0;
  real    jitter_sample = 0.0;
  real    noise_sigma;
  real    jitter_sigma;
  integer seed = 1;
  bit     ready = 0;
  event   changed;

  logic        tap_p;
  logic        tap_n;
  logic [10:0] ph_p;
  logic [10:0] ph_n;

  adc_logic u_logic (
    .clk  (clk),
    .rst_n(rst_n),
    .tap_p(tap_p),
    .tap_n(tap_n),
    .ph_p (ph_p),
    .ph_n (ph_n),
    .sel_p(sel_p),
    .sel_n(sel_n),
    .code (code),
    .ovr  (ovr)
  );

  // Parameter file reader
  string words [0:WORDS_MAX-1];
  int    word_count;
  string params_path;
  int    params_line;
  real   scalar [0:10];
  real   elements [0:3][0:ELEMENTS-1];
  real   columns [0:2][0:TABLE_MAX-1];

  function bit is_space(input byte c);
    return c == 8'd32 || c == 8'd9 || c == 8'd10 || c == 8'd13;
  endfunction

  // Split a line into words, dropping a # comment
  function int split_words(input string line);
    int count;
    int start;
    int i;
    count = 0;
    i = 0;
    while (i < line.len() && line[i] != "#") begin
      if (is_space(line[i])) begin
        i++;
        continue;
      end
      start = i;
      while (i < line.len() && !is_space(line[i]) && line[i] != "#")
        i++;
      if (count < WORDS_MAX)
        words[count] = line.substr(start, i - 1);
      count++;
    end
    return count;
  endfunction

  function bit is_digit(input byte c);
    return c >= "0" && c <= "9";
  endfunction

  // Accept a plain decimal number with an optional exponent
  function bit is_number(input string text);
    int i;
    int digits;
    i = 0;
    digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-"))
      i++;
    while (i < text.len() && is_digit(text[i])) begin
      i++;
      digits++;
    end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && is_digit(text[i])) begin
        i++;
        digits++;
      end
    end
    if (digits == 0)
      return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-"))
        i++;
      digits = 0;
      while (i < text.len() && is_digit(text[i])) begin
        i++;
        digits++;
      end
      if (digits == 0)
        return 0;
    end
    return i == text.len();
  endfunction

  function real number_at(input int index);
    string text;
    text = words[index];
    if (!is_number(text))
      $fatal(1, "%s line %0d: '%s' is not a number", params_path, params_line, text);
    return text.atoreal();
  endfunction

  function void expect_count(input string key, input int count);
    if (word_count - 1 != count)
      $fatal(1, "%s line %0d: %s takes %0d values, not %0d", params_path, params_line,
             key, count, word_count - 1);
  endfunction

  function real positive(input string key, input real value);
    if (!(value > 0.0))
      $fatal(1, "%s: %s must be positive, not %g", params_path, key, value);
    return value;
  endfunction

  function real not_negative(input string key, input real value);
    if (value < 0.0)
      $fatal(1, "%s: %s must not be negative, not %g", params_path, key, value);
    return value;
  endfunction

  task read_params(input string path);
    integer handle;
    string  line;
    string  key;
    string  keys [0:17];
    bit     seen [0:17];
    int     index;
    int     table_counts [0:2];

    // Icarus cannot take a case on strings, so every key is found by its index
    keys = '{"vcm", "vref", "rin_p", "rin_n", "ctrl_delay", "tap_delay", "decision_delay",
             "noise_uvrms", "jitter_uvrms", "band_hz", "sample_rate",
             "dac_g_high_p", "dac_g_low_p", "dac_g_high_n", "dac_g_low_n",
             "tune_vd", "tune_f_p", "tune_f_n"};
    foreach (seen[k]) seen[k] = 0;
    params_path = path;
    params_line = 0;
    handle = $fopen(path, "r");
    if (handle == 0)
      $fatal(1, "model parameter file %s cannot be read", path);

    while ($fgets(line, handle) > 0) begin
      params_line++;
      word_count = split_words(line);
      if (word_count == 0)
        continue;
      key = words[0];
      index = -1;
      foreach (keys[k])
        if (keys[k] == key)
          index = k;
      if (index < 0)
        $fatal(1, "%s line %0d: unknown key '%s'", path, params_line, key);
      if (seen[index])
        $fatal(1, "%s line %0d: %s given twice", path, params_line, key);
      seen[index] = 1;

      if (index <= 10) begin
        expect_count(key, 1);
        scalar[index] = number_at(1);
      end else if (index <= 14) begin
        expect_count(key, ELEMENTS);
        for (int k = 0; k < ELEMENTS; k++)
          elements[index - 11][k] = not_negative(key, number_at(k + 1));
      end else begin
        if (word_count - 1 < 2 || word_count - 1 > TABLE_MAX)
          $fatal(1, "%s line %0d: %s takes 2 to %0d values, not %0d", path, params_line,
                 key, TABLE_MAX, word_count - 1);
        for (int k = 0; k < word_count - 1; k++)
          columns[index - 15][k] = number_at(k + 1);
        table_counts[index - 15] = word_count - 1;
      end
    end
    $fclose(handle);

    foreach (seen[k])
      if (!seen[k])
        $fatal(1, "%s: key %s is missing", path, keys[k]);
    // Check and place every value
    vcm = scalar[0];
    vref = positive("vref", scalar[1]);
    rin[0] = positive("rin_p", scalar[2]);
    rin[1] = positive("rin_n", scalar[3]);
    ctrl_delay = positive("ctrl_delay", scalar[4]);
    tap_delay = not_negative("tap_delay", scalar[5]);
    decision_delay = not_negative("decision_delay", scalar[6]);
    noise_uvrms = not_negative("noise_uvrms", scalar[7]);
    jitter_uvrms = not_negative("jitter_uvrms", scalar[8]);
    band_hz = positive("band_hz", scalar[9]);
    sample_rate = positive("sample_rate", scalar[10]);
    for (int k = 0; k < ELEMENTS; k++) begin
      g_high[0][k] = elements[0][k];
      g_low[0][k] = elements[1][k];
      g_high[1][k] = elements[2][k];
      g_low[1][k] = elements[3][k];
    end

    if (table_counts[1] != table_counts[0] || table_counts[2] != table_counts[0])
      $fatal(1, "%s: tune_vd, tune_f_p and tune_f_n differ in length", path);
    table_size = table_counts[0];
    for (int k = 0; k < table_size; k++) begin
      tune_vd[k] = columns[0][k];
      tune_f[0][k] = not_negative("tune_f_p", columns[1][k]);
      tune_f[1][k] = not_negative("tune_f_n", columns[2][k]);
    end
    for (int k = 1; k < table_size; k++)
      if (!(tune_vd[k] > tune_vd[k - 1]))
        $fatal(1, "%s: tune_vd must rise from point to point", path);
  endtask

  // Control node as a resistive summing node
  // The input resistor and every DAC element, at vref while selected and at
  // ground otherwise, each with the conductance of its own state. The
  // transconductor input is a gate and draws no current.
  function real dac_conductance(input int side, input logic [14:0] select);
    real total;
    total = 0.0;
    for (int k = 0; k < ELEMENTS; k++)
      total = total + ((select[k] === 1'b1) ? g_high[side][k] : g_low[side][k]);
    return total;
  endfunction

  function real dac_current(input int side, input logic [14:0] select);
    real total;
    total = 0.0;
    for (int k = 0; k < ELEMENTS; k++)
      if (select[k] === 1'b1)
        total = total + g_high[side][k] * vref;
    return total;
  endfunction

  function real node_voltage(input real input_voltage, input real resistor,
                             input real conductance, input real current);
    return (input_voltage / resistor + current) / (1.0 / resistor + conductance);
  endfunction

  function real control_difference(input real input_difference,
                                   input logic [14:0] select_p,
                                   input logic [14:0] select_n);
    return node_voltage(vcm + input_difference / 2.0, rin[0],
                        dac_conductance(0, select_p), dac_current(0, select_p))
         - node_voltage(vcm - input_difference / 2.0, rin[1],
                        dac_conductance(1, select_n), dac_current(1, select_n));
  endfunction

  // Tuning table
  // Segment i spans tune_vd[i] to tune_vd[i+1]. Segment -1 lies below the
  // table and segment table_size-1 above it, both flat at the end values. A
  // voltage on a point belongs to the segment it is moving into.
  function int segment_of(input real voltage, input real direction);
    for (int i = 0; i < table_size; i++)
      if (voltage < tune_vd[i] || (voltage == tune_vd[i] && direction < 0.0))
        return i - 1;
    return table_size - 1;
  endfunction

  function real segment_slope(input int ring, input int segment);
    if (segment < 0 || segment >= table_size - 1)
      return 0.0;
    return (tune_f[ring][segment + 1] - tune_f[ring][segment])
         / (tune_vd[segment + 1] - tune_vd[segment]);
  endfunction

  function real segment_offset(input int ring, input int segment);
    if (segment < 0)
      return tune_f[ring][0];
    if (segment >= table_size - 1)
      return tune_f[ring][table_size - 1];
    return tune_f[ring][segment] - segment_slope(ring, segment) * tune_vd[segment];
  endfunction

  function real frequency_at(input int ring, input real voltage);
    int segment;
    segment = segment_of(voltage, 1.0);
    return segment_offset(ring, segment) + segment_slope(ring, segment) * voltage;
  endfunction

  // Segment in use, kept in plain variables
  // Icarus reads every word of a real array through its VPI layer, which is
  // slow, so the loop below touches no array until the lag leaves a segment.
  int  segment = -2;
  real segment_low;
  real segment_high;
  real offset_p;
  real slope_p;
  real offset_n;
  real slope_n;

  function void select_segment;
    real direction;
    direction = ctrl_target - ctrl_lag;
    if (segment > -2
        && (ctrl_lag > segment_low || (ctrl_lag == segment_low && direction >= 0.0))
        && (ctrl_lag < segment_high || (ctrl_lag == segment_high && direction < 0.0)))
      return;
    segment = segment_of(ctrl_lag, direction);
    segment_low = (segment >= 0) ? tune_vd[segment] : -1.0e30;
    segment_high = (segment < table_size - 1) ? tune_vd[segment + 1] : 1.0e30;
    offset_p = segment_offset(0, segment);
    slope_p = segment_slope(0, segment);
    offset_n = segment_offset(1, segment);
    slope_n = segment_slope(1, segment);
  endfunction

  // Time until the lagged control voltage leaves its segment, or -1
  function real segment_exit;
    real bound;
    if (ctrl_target > ctrl_lag && segment_high < ctrl_target)
      bound = segment_high;
    else if (ctrl_target < ctrl_lag && segment_low > ctrl_target)
      bound = segment_low;
    else
      return -1.0;
    return tau * $ln((ctrl_lag - ctrl_target) / (bound - ctrl_target));
  endfunction

  // Phase gained in time h within one segment, in states
  // The lagged control voltage relaxes exponentially to its target, and the
  // frequency is linear in it over the segment, so the integral is exact.
  // The system functions of Icarus are slow too, so $exp is called once per
  // time and not at all once the lag has settled.
  function real lag_decay(input real h);
    if (ctrl_lag == ctrl_target)
      return 0.0;
    return $exp(-h / tau);
  endfunction

  function real phase_gain(input real offset, input real slope, input real h, input real decay);
    return STATES * ((offset + slope * ctrl_target) * h
                     + slope * (ctrl_lag - ctrl_target) * tau * (1.0 - decay));
  endfunction

  function real frequency_after(input real offset, input real slope, input real decay);
    return offset + slope * (ctrl_target + (ctrl_lag - ctrl_target) * decay);
  endfunction

  // Time within [0, h] at which a ring gains the given phase
  // The phase rises monotonically, so Newton steps are kept inside a bracket.
  function real time_to_gain(input real offset, input real slope, input real need,
                             input real h);
    real low;
    real high;
    real t;
    real error;
    real rate;
    real decay_t;
    if (ctrl_lag == ctrl_target || slope == 0.0) begin
      rate = STATES * frequency_after(offset, slope, 0.0);
      t = (rate > 0.0) ? need / rate : h;
      return (t < 0.0) ? 0.0 : (t > h) ? h : t;
    end
    low = 0.0;
    high = h;
    t = h * need / phase_gain(offset, slope, h, lag_decay(h));
    for (int iteration = 0; iteration < 40; iteration++) begin
      decay_t = lag_decay(t);
      error = phase_gain(offset, slope, t, decay_t) - need;
      if (error > -1.0e-9 && error < 1.0e-9)
        break;
      if (error > 0.0)
        high = t;
      else
        low = t;
      rate = STATES * frequency_after(offset, slope, decay_t);
      if (rate > 0.0)
        t = t - error / rate;
      if (!(rate > 0.0) || t <= low || t >= high)
        t = 0.5 * (low + high);
    end
    return t;
  endfunction

  // Ring phases in states and the index of each ring's next half cycle
  real    phase_p;
  real    phase_n;
  integer edge_p;
  integer edge_n;

  // Tap edge on node 0 of a ring, through the tap buffer
  // Even half cycles are rising edges.
  task tap_edge(input int ring, input integer index, input real crossing);
    real delay_ns;
    delay_ns = (crossing + tap_delay) * 1.0e9 - $realtime;
    if (delay_ns < 0.0)
      delay_ns = 0.0;
    if (ring == 0)
      tap_p <= #(delay_ns) (index % 2 == 0);
    else
      tap_n <= #(delay_ns) (index % 2 == 0);
  endtask

  // Advance one ring over a step and put out its crossings
  task advance_ring(input int ring, inout real theta, inout integer half,
                    input real offset, input real slope, input real h, input real decay);
    real gain;
    gain = phase_gain(offset, slope, h, decay);
    while (theta + gain >= HALF_CYCLE * half - EDGE_TOLERANCE) begin
      tap_edge(ring, half, last_time + time_to_gain(offset, slope, HALF_CYCLE * half - theta, h));
      half++;
    end
    theta = theta + gain;
  endtask

  // Integrate the control lag and both ring phases up to a time
  task advance(input real stop);
    real h;
    real decay;
    real exit_time;
    bit  at_exit;
    while (last_time < stop) begin
      if (ctrl_lag - ctrl_target < SETTLED && ctrl_target - ctrl_lag < SETTLED)
        ctrl_lag = ctrl_target;
      select_segment;
      h = stop - last_time;
      exit_time = segment_exit();
      at_exit = (exit_time >= 0.0 && exit_time < h + TIME_RESOLUTION);
      if (at_exit)
        h = exit_time;
      decay = lag_decay(h);

      advance_ring(0, phase_p, edge_p, offset_p, slope_p, h, decay);
      advance_ring(1, phase_n, edge_n, offset_n, slope_n, h, decay);

      if (at_exit)
        ctrl_lag = (ctrl_target > ctrl_lag) ? segment_high : segment_low;
      else
        ctrl_lag = ctrl_target + (ctrl_lag - ctrl_target) * decay;
      last_time = last_time + h;
    end
  endtask

  // Time until the next tap crossing or segment change, at most LONGEST_WAIT
  function real crossing_within(input real theta, input integer half, input real offset,
                                input real slope, input real h, input real decay);
    real need;
    need = HALF_CYCLE * half - theta;
    if (phase_gain(offset, slope, h, decay) < need)
      return h;
    return time_to_gain(offset, slope, need, h);
  endfunction

  function real next_wait;
    real h;
    real decay;
    real exit_time;
    real crossing;
    select_segment;
    h = LONGEST_WAIT;
    exit_time = segment_exit();
    if (exit_time >= 0.0 && exit_time < h)
      h = exit_time;
    decay = lag_decay(h);
    crossing = crossing_within(phase_p, edge_p, offset_p, slope_p, h, decay);
    if (crossing < h)
      h = crossing;
    crossing = crossing_within(phase_n, edge_n, offset_n, slope_n, h, lag_decay(h));
    if (crossing < h)
      h = crossing;
    return (h > TIME_RESOLUTION) ? h : TIME_RESOLUTION;
  endfunction

  // Control target from the input, its noise and the DAC selects
  // The DAC sums change only with the selects, so they are kept.
  real dac_conductance_p;
  real dac_current_p;
  real dac_conductance_n;
  real dac_current_n;

  task update_dac;
    dac_conductance_p = dac_conductance(0, sel_p);
    dac_current_p = dac_current(0, sel_p);
    dac_conductance_n = dac_conductance(1, sel_n);
    dac_current_n = dac_current(1, sel_n);
  endtask

  task update_target;
    real input_total;
    input_total = vin + noise_sample + jitter_sample;
    ctrl_target = node_voltage(vcm + input_total / 2.0, rin_p, dac_conductance_p, dac_current_p)
                - node_voltage(vcm - input_total / 2.0, rin_n, dac_conductance_n, dac_current_n);
  endtask

  // Samplers: 22 states a cycle, sampler k on ring nodes k and k+1
  // Sampler k toggles at phase k+0.5 and k+11.5, and odd samplers fall there.
  function logic [10:0] sampler_word(input real theta);
    logic [10:0] word;
    real distance;
    real within_cycle;
    within_cycle = theta - STATES * $floor(theta / STATES);
    for (int k = 0; k < 11; k++) begin
      distance = within_cycle - (k + 0.5);
      if (distance < 0.0)
        distance = distance + STATES;
      word[k] = (distance < HALF_CYCLE) ^ (k % 2);
    end
    return word;
  endfunction

  function real gaussian(input real sigma);
    if (sigma == 0.0)
      return 0.0;
    return sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // Loop gain b of one coarse step at zero input
  function real loop_gain;
    real step_high;
    real step_low;
    step_high = control_difference(0.0, 15'h00ff, 15'h007f);
    step_low = control_difference(0.0, 15'h007f, 15'h00ff);
    return ((frequency_at(0, step_high) - frequency_at(1, step_high))
            - (frequency_at(0, step_low) - frequency_at(1, step_low)))
         / (16.0 / (STATES / sample_rate));
  endfunction

  // Start up
  initial begin
    string path;
    if (!$value$plusargs("model_params=%s", path))
      $fatal(1, "model: no +model_params=PATH given");
    if (!$value$plusargs("model_seed=%d", seed))
      $fatal(1, "model: no +model_seed=N given");
    read_params(path);
    rin_p = rin[0];
    rin_n = rin[1];

    // Hold each noise draw for one sample, so that its in-band share is band/(fs/2)
    noise_sigma = noise_uvrms * 1.0e-6 * $sqrt(sample_rate / (2.0 * band_hz));
    jitter_sigma = jitter_uvrms * 1.0e-6 * $sqrt(sample_rate / (2.0 * band_hz));
    tau = ctrl_delay / $ln(20.0);

    // Start both rings mid-way through a half cycle
    phase_p = 5.5;
    phase_n = 5.5;
    edge_p = 1;
    edge_n = 1;
    tap_p = 1'b1;
    tap_n = 1'b1;
    update_dac;
    update_target;
    ctrl_lag = ctrl_target;
    ready = 1;
    $display("model: seed %0d, parameters from %s", seed, path);
    $display("model: loop_gain_b = %.6f", loop_gain());
    $display("model: rest frequencies %.4f and %.4f MHz", frequency_at(0, 0.0) / 1.0e6,
             frequency_at(1, 0.0) / 1.0e6);

    forever begin
      advance($realtime * 1.0e-9);
      fork
        #(next_wait() * 1.0e9);
        @(changed);
      join_any
      disable fork;
    end
  end

  // Sample both rings at the rising clock edge
  always @(posedge clk) begin
    if (ready) begin
      advance($realtime * 1.0e-9);
      ph_p <= #(decision_delay * 1.0e9) sampler_word(phase_p);
      ph_n <= #(decision_delay * 1.0e9) sampler_word(phase_n);
      noise_sample = gaussian(noise_sigma);
      jitter_sample = gaussian(jitter_sigma);
      update_target;
      -> changed;
    end
  end

  // Follow the DAC and the input
  always @(sel_p or sel_n) begin
    if (ready) begin
      advance($realtime * 1.0e-9);
      update_dac;
      update_target;
      -> changed;
    end
  end

  always @(vin) begin
    if (ready) begin
      advance($realtime * 1.0e-9);
      update_target;
      -> changed;
    end
  end
endmodule
