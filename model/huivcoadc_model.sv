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

  // Tuning law
  // The table points where both rings run are kept. Between them each ring
  // follows a cubic Hermite spline whose slope at a point is that of the
  // parabola through the point and its two neighbours (at an end point, the
  // parabola through the three end points), so the law is continuous in
  // slope, exact for a quadratic and local: a segment depends on at most four
  // points. Beyond the outermost points each ring goes on as a straight line
  // with its end slope and stops at 0 Hz where that line reaches 0. The
  // boundaries of the law are the points and those zero crossings, so every
  // segment is one polynomial of at most third order for each ring, written
  // in the voltage above the segment's base.
  // Segment k spans bound[k-1] to bound[k]; segment 0 lies below every
  // boundary and segment bound_count above them. A voltage on a boundary
  // belongs to the segment it is moving into.
  localparam int BOUNDS_MAX = TABLE_MAX + 4;
  localparam int SEGMENTS_MAX = BOUNDS_MAX + 1;
  localparam real FAR = 1.0e30;

  int  run_size;
  real run_vd [0:TABLE_MAX-1];
  real run_f [0:1][0:TABLE_MAX-1];
  real run_slope [0:1][0:TABLE_MAX-1];
  int  bound_count;
  real bound [0:BOUNDS_MAX-1];
  real seg_base [0:SEGMENTS_MAX-1];
  real seg_c [0:7][0:SEGMENTS_MAX-1];
  int  segment = -1;
  // Segment of the lag terms below, kept with the lag and its target they
  // were formed for, since they hold while the lag has settled
  int  terms_segment = -1;
  real terms_lag = 0.0;
  real terms_target = 0.0;

  // Slope of one ring at running point i, from the parabola through it and
  // its neighbours, or through the three end points at an end
  function real point_slope(input int ring, input int i);
    real h_low;
    real h_high;
    real d_low;
    real d_high;
    int  n;
    n = run_size;
    if (n == 2)
      return (run_f[ring][1] - run_f[ring][0]) / (run_vd[1] - run_vd[0]);
    if (i == 0) begin
      h_low = run_vd[1] - run_vd[0];
      h_high = run_vd[2] - run_vd[1];
      d_low = (run_f[ring][1] - run_f[ring][0]) / h_low;
      d_high = (run_f[ring][2] - run_f[ring][1]) / h_high;
      return ((2.0 * h_low + h_high) * d_low - h_low * d_high) / (h_low + h_high);
    end
    if (i == n - 1) begin
      h_low = run_vd[n - 2] - run_vd[n - 3];
      h_high = run_vd[n - 1] - run_vd[n - 2];
      d_low = (run_f[ring][n - 2] - run_f[ring][n - 3]) / h_low;
      d_high = (run_f[ring][n - 1] - run_f[ring][n - 2]) / h_high;
      return ((2.0 * h_high + h_low) * d_high - h_high * d_low) / (h_low + h_high);
    end
    h_low = run_vd[i] - run_vd[i - 1];
    h_high = run_vd[i + 1] - run_vd[i];
    d_low = (run_f[ring][i] - run_f[ring][i - 1]) / h_low;
    d_high = (run_f[ring][i + 1] - run_f[ring][i]) / h_high;
    return (h_high * d_low + h_low * d_high) / (h_low + h_high);
  endfunction

  function void add_bound(input real voltage);
    int i;
    i = bound_count;
    while (i > 0 && bound[i - 1] > voltage) begin
      bound[i] = bound[i - 1];
      i--;
    end
    if (i > 0 && bound[i - 1] == voltage) begin
      // Already a boundary: close the gap again
      for (int k = i; k < bound_count; k++)
        bound[k] = bound[k + 1];
      return;
    end
    bound[i] = voltage;
    bound_count++;
  endfunction

  // Polynomial of one ring on the segment that holds probe, in v - base
  function void ring_polynomial(input int ring, input int segment, input real base,
                                input real probe);
    int  n;
    int  i;
    int  end_point;
    real line;
    real h;
    real d;
    real m_low;
    real m_high;
    for (int k = 0; k < 4; k++)
      seg_c[4 * ring + k][segment] = 0.0;
    n = run_size;
    if (probe < run_vd[0] || probe > run_vd[n - 1]) begin
      end_point = (probe < run_vd[0]) ? 0 : n - 1;
      line = run_f[ring][end_point] + run_slope[ring][end_point] * (probe - run_vd[end_point]);
      if (line > 0.0) begin
        seg_c[4 * ring][segment] = run_f[ring][end_point]
                                 + run_slope[ring][end_point] * (base - run_vd[end_point]);
        seg_c[4 * ring + 1][segment] = run_slope[ring][end_point];
      end
      return;
    end
    i = 0;
    while (i < n - 2 && probe >= run_vd[i + 1])
      i++;
    if (base != run_vd[i])
      $fatal(1, "model: segment base %g is not table point %g", base, run_vd[i]);
    h = run_vd[i + 1] - run_vd[i];
    d = (run_f[ring][i + 1] - run_f[ring][i]) / h;
    m_low = run_slope[ring][i];
    m_high = run_slope[ring][i + 1];
    seg_c[4 * ring][segment] = run_f[ring][i];
    seg_c[4 * ring + 1][segment] = m_low;
    seg_c[4 * ring + 2][segment] = (3.0 * d - 2.0 * m_low - m_high) / h;
    seg_c[4 * ring + 3][segment] = (m_low + m_high - 2.0 * d) / (h * h);
  endfunction

  // Build the law from the table
  function void build_law;
    int  n;
    real low;
    real high;
    real probe;
    n = 0;
    for (int k = 0; k < table_size; k++)
      if (tune_f[0][k] > 0.0 && tune_f[1][k] > 0.0) begin
        run_vd[n] = tune_vd[k];
        run_f[0][n] = tune_f[0][k];
        run_f[1][n] = tune_f[1][k];
        n++;
      end
    $display("model: %0d of %0d tuning table points dropped for a stopped ring",
             table_size - n, table_size);
    if (n < 2)
      $fatal(1, "%s: the tuning table has %0d points where both rings run, at least 2 are needed",
             params_path, n);
    run_size = n;
    for (int ring = 0; ring < 2; ring++)
      for (int i = 0; i < n; i++)
        run_slope[ring][i] = point_slope(ring, i);

    bound_count = 0;
    for (int i = 0; i < n; i++)
      add_bound(run_vd[i]);
    for (int ring = 0; ring < 2; ring++) begin
      if (run_slope[ring][0] > 0.0)
        add_bound(run_vd[0] - run_f[ring][0] / run_slope[ring][0]);
      if (run_slope[ring][n - 1] < 0.0)
        add_bound(run_vd[n - 1] - run_f[ring][n - 1] / run_slope[ring][n - 1]);
    end

    for (int k = 0; k <= bound_count; k++) begin
      low = (k > 0) ? bound[k - 1] : -FAR;
      high = (k < bound_count) ? bound[k] : FAR;
      seg_base[k] = (k > 0) ? low : high;
      probe = (k == 0) ? high - 1.0 : (k == bound_count) ? low + 1.0 : 0.5 * (low + high);
      for (int ring = 0; ring < 2; ring++)
        ring_polynomial(ring, k, seg_base[k], probe);
    end
    segment = -1;
    terms_segment = -1;
  endfunction

  function int segment_of(input real voltage, input real direction);
    for (int i = 0; i < bound_count; i++)
      if (voltage < bound[i] || (voltage == bound[i] && direction < 0.0))
        return i;
    return bound_count;
  endfunction

  function real frequency_at(input int ring, input real voltage);
    int  k;
    real s;
    k = segment_of(voltage, 1.0);
    s = voltage - seg_base[k];
    return seg_c[4 * ring][k] + s * (seg_c[4 * ring + 1][k]
         + s * (seg_c[4 * ring + 2][k] + s * seg_c[4 * ring + 3][k]));
  endfunction

  // Segment in use, kept in plain variables
  // Icarus reads every word of a real array through its VPI layer, which is
  // slow, so the loop below touches no array until the lag leaves a segment.
  real segment_low;
  real segment_high;
  real segment_base;
  real cp0, cp1, cp2, cp3;
  real cn0, cn1, cn2, cn3;

  function void select_segment;
    real direction;
    direction = ctrl_target - ctrl_lag;
    if (segment >= 0
        && (ctrl_lag > segment_low || (ctrl_lag == segment_low && direction >= 0.0))
        && (ctrl_lag < segment_high || (ctrl_lag == segment_high && direction < 0.0)))
      return;
    segment = segment_of(ctrl_lag, direction);
    segment_low = (segment > 0) ? bound[segment - 1] : -FAR;
    segment_high = (segment < bound_count) ? bound[segment] : FAR;
    segment_base = seg_base[segment];
    cp0 = seg_c[0][segment];
    cp1 = seg_c[1][segment];
    cp2 = seg_c[2][segment];
    cp3 = seg_c[3][segment];
    cn0 = seg_c[4][segment];
    cn1 = seg_c[5][segment];
    cn2 = seg_c[6][segment];
    cn3 = seg_c[7][segment];
  endfunction

  // Time until the lagged control voltage leaves its segment, or -1
  function real segment_exit;
    real limit;
    if (ctrl_target > ctrl_lag && segment_high < ctrl_target)
      limit = segment_high;
    else if (ctrl_target < ctrl_lag && segment_low > ctrl_target)
      limit = segment_low;
    else
      return -1.0;
    return tau * $ln((ctrl_lag - ctrl_target) / (limit - ctrl_target));
  endfunction

  // Frequency as a polynomial in the lag's decay
  // In the segment's coordinate the lag is u = a + b e with e = exp(-t/tau),
  // a the target and b the distance still to go. Expanding each power of u
  // binomially gives f = g0 + g1 e + g2 e^2 + g3 e^3, with g_j = b^j f^(j)(a)/j!.
  real gp0, gp1, gp2, gp3;
  real gn0, gn1, gn2, gn3;

  function void lag_terms;
    real a;
    real b;
    real b2;
    if (ctrl_lag == terms_lag && ctrl_target == terms_target && segment == terms_segment
        && segment >= 0)
      return;
    terms_lag = ctrl_lag;
    terms_target = ctrl_target;
    terms_segment = segment;
    a = ctrl_target - segment_base;
    b = ctrl_lag - ctrl_target;
    gp0 = cp0 + a * (cp1 + a * (cp2 + a * cp3));
    gn0 = cn0 + a * (cn1 + a * (cn2 + a * cn3));
    if (b == 0.0) begin
      gp1 = 0.0; gp2 = 0.0; gp3 = 0.0;
      gn1 = 0.0; gn2 = 0.0; gn3 = 0.0;
      return;
    end
    b2 = b * b;
    gp1 = b * (cp1 + a * (2.0 * cp2 + 3.0 * a * cp3));
    gp2 = b2 * (cp2 + 3.0 * a * cp3);
    gp3 = b2 * b * cp3;
    gn1 = b * (cn1 + a * (2.0 * cn2 + 3.0 * a * cn3));
    gn2 = b2 * (cn2 + 3.0 * a * cn3);
    gn3 = b2 * b * cn3;
  endfunction

  // Phase gained in time h within one segment, in states
  // The integral of e^j over [0, h] is h for j = 0 and tau (1 - d^j)/j
  // otherwise, with d = exp(-h/tau), so the integral is exact. The system
  // functions of Icarus are slow too, so $exp is called once per time and not
  // at all once the lag has settled.
  function real lag_decay(input real h);
    if (ctrl_lag == ctrl_target)
      return 0.0;
    return $exp(-h / tau);
  endfunction

  function real phase_gain(input real g0, input real g1, input real g2, input real g3,
                           input real h, input real decay);
    real decay2;
    decay2 = decay * decay;
    return STATES * (g0 * h + tau * (g1 * (1.0 - decay) + g2 * (1.0 - decay2) / 2.0
                                     + g3 * (1.0 - decay2 * decay) / 3.0));
  endfunction

  function real frequency_after(input real g0, input real g1, input real g2, input real g3,
                                input real decay);
    return g0 + decay * (g1 + decay * (g2 + decay * g3));
  endfunction

  // Time within [0, h] at which a ring gains the given phase
  // The phase rises monotonically, so Newton steps are kept inside a bracket.
  function real time_to_gain(input real g0, input real g1, input real g2, input real g3,
                             input real need, input real h);
    real low;
    real high;
    real t;
    real error;
    real rate;
    real decay_t;
    if (g1 == 0.0 && g2 == 0.0 && g3 == 0.0) begin
      rate = STATES * g0;
      t = (rate > 0.0) ? need / rate : h;
      return (t < 0.0) ? 0.0 : (t > h) ? h : t;
    end
    low = 0.0;
    high = h;
    t = h * need / phase_gain(g0, g1, g2, g3, h, lag_decay(h));
    for (int iteration = 0; iteration < 40; iteration++) begin
      decay_t = lag_decay(t);
      error = phase_gain(g0, g1, g2, g3, t, decay_t) - need;
      if (error > -1.0e-9 && error < 1.0e-9)
        break;
      if (error > 0.0)
        high = t;
      else
        low = t;
      rate = STATES * frequency_after(g0, g1, g2, g3, decay_t);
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
                    input real g0, input real g1, input real g2, input real g3,
                    input real h, input real decay);
    real gain;
    gain = phase_gain(g0, g1, g2, g3, h, decay);
    while (theta + gain >= HALF_CYCLE * half - EDGE_TOLERANCE) begin
      tap_edge(ring, half,
               last_time + time_to_gain(g0, g1, g2, g3, HALF_CYCLE * half - theta, h));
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
      lag_terms;
      h = stop - last_time;
      exit_time = segment_exit();
      at_exit = (exit_time >= 0.0 && exit_time < h + TIME_RESOLUTION);
      if (at_exit)
        h = exit_time;
      decay = lag_decay(h);

      advance_ring(0, phase_p, edge_p, gp0, gp1, gp2, gp3, h, decay);
      advance_ring(1, phase_n, edge_n, gn0, gn1, gn2, gn3, h, decay);

      if (at_exit)
        ctrl_lag = (ctrl_target > ctrl_lag) ? segment_high : segment_low;
      else
        ctrl_lag = ctrl_target + (ctrl_lag - ctrl_target) * decay;
      last_time = last_time + h;
    end
  endtask

  // Time until the next tap crossing or segment change, at most LONGEST_WAIT
  function real crossing_within(input real theta, input integer half,
                                input real g0, input real g1, input real g2, input real g3,
                                input real h, input real decay);
    real need;
    need = HALF_CYCLE * half - theta;
    if (phase_gain(g0, g1, g2, g3, h, decay) < need)
      return h;
    return time_to_gain(g0, g1, g2, g3, need, h);
  endfunction

  function real next_wait;
    real h;
    real decay;
    real exit_time;
    real crossing;
    select_segment;
    lag_terms;
    h = LONGEST_WAIT;
    exit_time = segment_exit();
    if (exit_time >= 0.0 && exit_time < h)
      h = exit_time;
    decay = lag_decay(h);
    crossing = crossing_within(phase_p, edge_p, gp0, gp1, gp2, gp3, h, decay);
    if (crossing < h)
      h = crossing;
    crossing = crossing_within(phase_n, edge_n, gn0, gn1, gn2, gn3, h, lag_decay(h));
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
    build_law;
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
