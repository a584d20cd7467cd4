// Loop model testbench
`timescale 1ns/1ps

module logic_tb;
  localparam real PERIOD = 500.0;
  localparam real FULL_SCALE = 0.4;
  localparam real CODES_PER_VOLT = 240.0;
  localparam int  SETTLE = 16;
  localparam int  RECORD = 32;
  localparam int  RELOCK_LIMIT = 16;
  localparam int  MAX_SAMPLES = 8192;

  // Tolerances in LSB of the output code
  // A 32-sample mean of the first-order loop is within half an LSB of its
  // input, and the rest of DC_TOLERANCE holds a 1% gain error at full scale
  // from the resistor ratio of the block parameters. The ramp allows
  // half an LSB more for its 16-sample window and its slope of 0.19 LSB a
  // sample.
  // In lock every sample lies within one coarse step of the input.
  localparam real DC_TOLERANCE = 1.5;
  localparam real RAMP_TOLERANCE = 2.0;
  localparam real LOCK_BAND = 16.0;

  // Ramp and over-range
  localparam int  RAMP_SAMPLES = 1024;
  localparam int  RAMP_BLOCK = 16;
  localparam real OVER_RANGE = 1.5 * FULL_SCALE;
  localparam int  OVER_HOLD = 120;
  localparam int  OVER_ENTRY = 8;

  // Saturated outputs
  // v held at +127 leaves the remainder 15 and at -128 leaves 0, so the
  // output y = v - l[n-1] + 8 rests at +120 and -120.
  localparam int  CODE_HIGH = 127 - 15 + 8;
  localparam int  CODE_LOW = -128 - 0 + 8;

  // Reset values and start
  // The sampling domain starts at most four cycles after the clock domain
  // leaves its two-stage synchroniser, then takes two more stages and one
  // falling edge, so the first valid code follows the release within 10.
  localparam logic [14:0] RESET_SEL_P = 15'h007f;
  localparam logic [14:0] RESET_SEL_N = 15'h00ff;
  localparam int  START_LIMIT = 10;

  logic        clk;
  logic        rst_n;
  wire  [8:0]  code;
  wire         ovr;
  wire  [14:0] sel_p;
  wire  [14:0] sel_n;

  huivcoadc_model dut (
    .clk  (clk),
    .rst_n(rst_n),
    .code (code),
    .ovr  (ovr),
    .sel_p(sel_p),
    .sel_n(sel_n)
  );

  // Sample records, one per rising clock edge
  integer sample_count;
  integer code_record [0:MAX_SAMPLES-1];
  bit     ovr_record [0:MAX_SAMPLES-1];
  bit     valid_record [0:MAX_SAMPLES-1];
  bit     drive_record [0:MAX_SAMPLES-1];
  bit     reset_value_record [0:MAX_SAMPLES-1];
  real    input_record [0:MAX_SAMPLES-1];
  bit     updating;

  // Totals
  string  case_name;
  integer checks;
  integer failures;
  integer reset_unknowns;
  bit     watch_unknowns;
  real    input_volts;
  integer first_valid_sample;

  // Record one check
  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s: %s", case_name, what);
    end
  endtask

  // Count unknown bits one by one
  function automatic integer unknown_bits(input logic [39:0] bits);
    integer total;
    total = 0;
    for (int i = 0; i < 40; i++)
      if (bits[i] === 1'bx || bits[i] === 1'bz)
        total++;
    return total;
  endfunction

  // Count the leading ones of a thermometer word, or -1 for any other word
  function automatic integer thermometer_ones(input logic [14:0] bits);
    integer ones;
    ones = 0;
    while (ones < 15 && bits[ones] === 1'b1)
      ones++;
    for (int i = ones; i < 15; i++)
      if (bits[i] !== 1'b0)
        return -1;
    return ones;
  endfunction

  // Run the clock
  initial begin
    clk = 1'b0;
    forever #(PERIOD / 2.0) clk = ~clk;
  end

  // Note whether the falling edge updated the outputs
  always @(negedge clk)
    updating = (dut.u_logic.update_rst_n === 1'b1);

  // Record the outputs at every rising edge
  always @(posedge clk) begin
    integer ones_p;
    integer ones_n;
    integer unknown;

    if (sample_count >= MAX_SAMPLES) begin
      $display("sample record full at %0d samples", MAX_SAMPLES);
      $finish(1);
    end
    unknown = unknown_bits({code, ovr, sel_p, sel_n});
    if (watch_unknowns)
      reset_unknowns += unknown;
    ones_p = thermometer_ones(sel_p);
    ones_n = thermometer_ones(sel_n);
    code_record[sample_count] = $signed(code);
    ovr_record[sample_count] = (ovr === 1'b1);
    valid_record[sample_count] = updating && rst_n === 1'b1 && unknown == 0;
    drive_record[sample_count] = ones_p >= 0 && ones_n >= 0 && ones_p + ones_n == 15;
    reset_value_record[sample_count] = sel_p === RESET_SEL_P && sel_n === RESET_SEL_N
                                       && code === 9'd0 && ovr === 1'b0;
    input_record[sample_count] = input_volts;
    sample_count++;
  end

  // Drive the input and wait for samples
  task automatic set_input(input real volts);
    input_volts = volts;
    dut.vin = volts;
  endtask

  task automatic run_samples(input integer count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  function automatic real mean_code(input integer first, input integer count);
    real total;
    if (first < 0 || first + count > sample_count)
      $fatal(1, "mean of samples %0d to %0d outside the record of %0d", first, first + count - 1,
             sample_count);
    total = 0.0;
    for (int n = first; n < first + count; n++)
      total += code_record[n];
    return total / count;
  endfunction

  // Samples from first until every later one up to last is locked
  function automatic integer relock_samples(input integer first, input integer last,
                                            input real expected);
    integer lock_start;
    if (first < 0 || last >= sample_count)
      $fatal(1, "lock window %0d to %0d outside the record of %0d", first, last, sample_count);
    lock_start = last + 1;
    for (int n = last; n >= first; n--) begin
      if (!valid_record[n] || ovr_record[n]
          || code_record[n] > expected + LOCK_BAND || code_record[n] < expected - LOCK_BAND)
        break;
      lock_start = n;
    end
    return lock_start - first;
  endfunction

  // Check the DAC drive of every valid sample
  task automatic check_drive(input integer first, input integer last);
    integer bad;
    bad = 0;
    for (int n = first; n <= last; n++)
      if (valid_record[n] && !drive_record[n])
        bad++;
    check(bad == 0, $sformatf("DAC drive not thermometer with 15 elements high in %0d samples", bad));
  endtask

  // Relock and mean code from a sample on
  task automatic judge_level(input string label, input integer first, input real volts);
    real    expected;
    integer relock;
    real    mean;
    expected = CODES_PER_VOLT * volts;
    relock = relock_samples(first, first + SETTLE + RECORD - 1, expected);
    mean = mean_code(first + SETTLE, RECORD);
    $display("  %s: %.3f V, relock after %0d samples, mean code %.3f (expected %.2f)",
             label, volts, relock, mean, expected);
    check(relock <= RELOCK_LIMIT,
          $sformatf("%s relocked after %0d samples, more than %0d", label, relock, RELOCK_LIMIT));
    check(mean >= expected - DC_TOLERANCE && mean <= expected + DC_TOLERANCE,
          $sformatf("%s mean code %.3f, expected %.2f within %.1f LSB", label, mean, expected,
                    DC_TOLERANCE));
    check_drive(first, first + SETTLE + RECORD - 1);
  endtask

  // Apply a level and judge it
  task automatic level(input string label, input real volts);
    integer first;
    set_input(volts);
    first = sample_count;
    run_samples(SETTLE + RECORD);
    judge_level(label, first, volts);
  endtask

  // Hold reset and check the reset values of the outputs
  task automatic hold_reset(input integer count);
    integer first;
    integer wrong;
    rst_n = 1'b0;
    first = sample_count;
    run_samples(count);
    wrong = 0;
    for (int n = first; n < sample_count; n++)
      if (!reset_value_record[n])
        wrong++;
    check(wrong == 0, $sformatf("outputs off their reset values in %0d of %0d samples in reset",
                                wrong, count));
  endtask

  // Release reset and judge the start
  // Sample n after the release is the n-th falling clock edge after rst_n
  // rises, and its code is recorded at the rising edge that follows, so
  // sample 1 is record index released. The start is settled from the first
  // sample after which every code is valid and within LOCK_BAND, the
  // per-sample band of the DC levels, of the mean of the start's record.
  task automatic release_reset(input real volts);
    integer released;
    integer first;
    integer settled;
    real    final_code;
    rst_n = 1'b1;
    released = sample_count;
    run_samples(START_LIMIT + SETTLE + RECORD);
    first = released;
    while (first < sample_count && !valid_record[first])
      first++;
    $display("  first valid code %0d samples after the release", first - released);
    check(first - released <= START_LIMIT,
          $sformatf("first valid code %0d samples after the release, more than %0d",
                    first - released, START_LIMIT));
    if (first + SETTLE + RECORD <= sample_count) begin
      judge_level("start", first, volts);

      // Find the first settled sample
      final_code = mean_code(first + SETTLE, RECORD);
      settled = sample_count;
      for (int n = sample_count - 1; n >= released; n--) begin
        if (!valid_record[n] || code_record[n] > final_code + LOCK_BAND
            || code_record[n] < final_code - LOCK_BAND)
          break;
        settled = n;
      end
      $display("  settled from sample %0d after the release, around code %.3f",
               settled - released + 1, final_code);
      if (settled - released + 1 > first_valid_sample)
        first_valid_sample = settled - released + 1;
    end else
      check(1'b0, "start record too short to find the first settled sample");
  endtask

  // Unknown inputs until reset, then the first start
  task automatic reset_case;
    integer unknown_before;
    case_name = "reset from unknown inputs";
    $display("case %s", case_name);
    rst_n = 1'bx;
    set_input(0.0);
    force dut.u_logic.tap_p = 1'bx;
    force dut.u_logic.tap_n = 1'bx;
    force dut.u_logic.ph_p = 11'bx;
    force dut.u_logic.ph_n = 11'bx;
    run_samples(3);
    unknown_before = unknown_bits({code, ovr, sel_p, sel_n});
    $display("  %0d output bits unknown before reset", unknown_before);
    check(dut.u_logic.tap_p === 1'bx && dut.u_logic.tap_n === 1'bx
          && dut.u_logic.ph_p === 11'bx && dut.u_logic.ph_n === 11'bx,
          "logic inputs not unknown before reset");

    // Assert reset, then hand the inputs back to the model
    rst_n = 1'b0;
    #1;
    release dut.u_logic.tap_p;
    release dut.u_logic.tap_n;
    release dut.u_logic.ph_p;
    release dut.u_logic.ph_n;
    watch_unknowns = 1;
    hold_reset(4);
    release_reset(0.0);
  endtask

  // DC levels
  task automatic dc_case;
    real volts [0:12];
    volts = '{0.0, 0.05, -0.05, 0.1, -0.1, 0.2, -0.2, 0.3, -0.3, 0.35, -0.35, 0.4, -0.4};
    case_name = "dc levels";
    $display("case %s", case_name);
    foreach (volts[k])
      level($sformatf("level %+.2f V", volts[k]), volts[k]);
  endtask

  // Slow ramp across full scale
  task automatic ramp_case;
    integer first;
    integer off_line;
    real    worst;
    case_name = "ramp";
    $display("case %s: %0d samples from -FS to +FS", case_name, RAMP_SAMPLES);
    level("ramp start", -FULL_SCALE);
    first = sample_count;
    for (int k = 0; k < RAMP_SAMPLES; k++) begin
      set_input(-FULL_SCALE + 2.0 * FULL_SCALE * (k + 0.5) / RAMP_SAMPLES);
      run_samples(1);
    end
    run_samples(1);

    // The code at a rising edge was made from the input one sample back
    off_line = 0;
    worst = 0.0;
    for (int block = 0; block < RAMP_SAMPLES / RAMP_BLOCK; block++) begin
      real mean;
      real expected;
      real error;
      integer start;
      start = first + 1 + block * RAMP_BLOCK;
      mean = mean_code(start, RAMP_BLOCK);
      expected = 0.0;
      for (int n = start; n < start + RAMP_BLOCK; n++)
        expected += CODES_PER_VOLT * input_record[n - 1] / RAMP_BLOCK;
      error = mean - expected;
      if ((error < 0.0 ? -error : error) > (worst < 0.0 ? -worst : worst))
        worst = error;
      if (block % 16 == 0)
        $display("  block %0d: mean code %.3f, line %.3f", block, mean, expected);
      check(error >= -RAMP_TOLERANCE && error <= RAMP_TOLERANCE,
            $sformatf("block %0d mean code %.3f, line %.3f, off by more than %.1f LSB",
                      block, mean, expected, RAMP_TOLERANCE));
      if (error < -RAMP_TOLERANCE || error > RAMP_TOLERANCE)
        off_line++;
    end
    $display("  %0d of %0d block means off the line, worst %.3f LSB",
             off_line, RAMP_SAMPLES / RAMP_BLOCK, worst);
    check_drive(first, sample_count - 1);
  endtask

  // Over-range held, then back in range
  task automatic over_range_case(input real over, input real back);
    integer first;
    integer wrong;
    integer saturated;
    case_name = $sformatf("over-range %+.2f V back to %+.2f V", over, back);
    $display("case %s", case_name);
    level("before", 0.0);
    set_input(over);
    first = sample_count;
    run_samples(OVER_HOLD);
    saturated = (over > 0.0) ? CODE_HIGH : CODE_LOW;
    wrong = 0;
    for (int n = first + OVER_ENTRY; n < sample_count; n++)
      if (!valid_record[n] || !ovr_record[n] || code_record[n] != saturated)
        wrong++;
    $display("  %0d of %0d held samples off code %0d with ovr", wrong,
             OVER_HOLD - OVER_ENTRY, saturated);
    check(wrong == 0, $sformatf("%0d of %0d held samples off code %0d with ovr asserted",
                                wrong, OVER_HOLD - OVER_ENTRY, saturated));
    check_drive(first, sample_count - 1);
    level("back", back);
  endtask

  // Full-scale step
  task automatic step_case(input real from, input real to);
    case_name = $sformatf("step %+.2f V to %+.2f V", from, to);
    $display("case %s", case_name);
    level("from", from);
    level("to", to);
  endtask

  // Reset released with the input at full scale
  task automatic reset_at_case(input real volts);
    case_name = $sformatf("reset released at %+.2f V", volts);
    $display("case %s", case_name);
    set_input(volts);
    hold_reset(6);
    release_reset(volts);
  endtask

  // Reset asserted between clock edges while running
  task automatic mid_reset_case(input real volts);
    case_name = $sformatf("reset asserted mid-run at %+.2f V", volts);
    $display("case %s", case_name);
    level("running", volts);
    #137;
    hold_reset(6);
    release_reset(volts);
  endtask

  initial begin
    sample_count = 0;
    checks = 0;
    failures = 0;
    reset_unknowns = 0;
    watch_unknowns = 0;
    first_valid_sample = 0;
    updating = 0;
    input_volts = 0.0;

    reset_case;
    dc_case;
    ramp_case;
    over_range_case(OVER_RANGE, 0.0);
    over_range_case(OVER_RANGE, FULL_SCALE);
    over_range_case(-OVER_RANGE, 0.0);
    over_range_case(-OVER_RANGE, -FULL_SCALE);
    step_case(-FULL_SCALE, FULL_SCALE);
    step_case(FULL_SCALE, -FULL_SCALE);
    reset_at_case(FULL_SCALE);
    reset_at_case(-FULL_SCALE);
    mid_reset_case(0.2);
    mid_reset_case(-0.3);

    $display("samples = %0d", sample_count);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $display("first_valid_sample = %0d", first_valid_sample);
    $display("logic bench done");
    $finish(0);
  end
endmodule
