// Self-checking testbench for adc_logic
`timescale 1ns/1ps

// Ring phase convention used by the stand-in rings
//
// The ring phase theta runs over 22 states a cycle. Sampler k compares ring
// nodes k and k+1, so its output q_k toggles at theta = k+0.5 and k+11.5
// (even k rises at k+0.5, odd k falls there). Inverting the odd bits gives
// the Johnson word j below, which the decoder turns into a state:
//
//   state  theta       j[10:0] (bit 0 right)   state  theta       j[10:0]
//     0    21.5..0.5   000_0000_0000            11    10.5..11.5  111_1111_1111
//     1     0.5..1.5   000_0000_0001            12    11.5..12.5  111_1111_1110
//     2     1.5..2.5   000_0000_0011            13    12.5..13.5  111_1111_1100
//     3     2.5..3.5   000_0000_0111            14    13.5..14.5  111_1111_1000
//     4     3.5..4.5   000_0000_1111            15    14.5..15.5  111_1111_0000
//     5     4.5..5.5   000_0001_1111            16    15.5..16.5  111_1110_0000
//     6     5.5..6.5   000_0011_1111            17    16.5..17.5  111_1100_0000
//     7     6.5..7.5   000_0111_1111            18    17.5..18.5  111_1000_0000
//     8     7.5..8.5   000_1111_1111            19    18.5..19.5  111_0000_0000
//     9     8.5..9.5   001_1111_1111            20    19.5..20.5  110_0000_0000
//    10     9.5..10.5  011_1111_1111            21    20.5..21.5  100_0000_0000
//
// Near a crossing only the bit at the boundary of the ones is in doubt, and
// either value of it gives one of the two neighbouring states. The tap rises
// at theta = tap delay (0 to 2 states) and falls 11 states later.

module adc_logic_tb;
  localparam real PERIOD = 500.0;
  localparam real CYCLE = 22.0;
  localparam real WRAP = 704.0;
  localparam real REST_RATE = 4.0e-3 * CYCLE;
  localparam int  MAX_SAMPLES = 20000;
  localparam real FULL_SCALE = 6.0;

  // DUT ports
  logic        clk;
  logic        rst_n;
  logic        tap_p;
  logic        tap_n;
  logic [10:0] ph_p;
  logic [10:0] ph_n;
  wire  [14:0] sel_p;
  wire  [14:0] sel_n;
  wire  [8:0]  code;
  wire         ovr;

  adc_logic dut (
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

  // Stand-in rings, index 0 is P and 1 is N
  real    phase [0:1];
  real    rest_rate [0:1];
  real    rate [0:1];
  integer next_edge [0:1];
  real    last_edge_time [0:1];
  real    tap_delay;
  real    last_time;

  // Loop settings
  real    input_term;
  real    loop_gain;
  bit     closed_loop;
  real    ctrl_delay;
  real    decision_delay;
  real    bubble_window;
  integer seed;

  // Clock and pending events
  real         next_clock;
  bit          next_clock_rises;
  real         ph_time;
  bit          ph_pending;
  logic [10:0] ph_next [0:1];
  real         dac_time;
  bit          dac_pending;
  real         dac_level;

  // Sample records
  integer rise_index;
  real    sampled_phase [0:1];
  real    sampled_edge_offset [0:1];
  integer code_record [0:MAX_SAMPLES-1];
  bit     ovr_record [0:MAX_SAMPLES-1];
  bit     valid_record [0:MAX_SAMPLES-1];

  // Expected outputs of the sample being updated
  bit          expect_valid;
  integer      expect_code;
  bit          expect_ovr;
  integer      expect_high_p;
  integer      expect_high_n;
  integer      model_remainder;
  integer      model_slip;

  // Per-case bookkeeping
  string  case_name;
  integer case_first;
  integer state_errors;
  integer theta_errors;
  integer pivot_errors;
  integer output_errors;
  integer valid_samples;
  bit     theta_reference_set [0:1];
  real    theta_reference [0:1];
  string  state_message;
  string  theta_message;
  string  pivot_message;
  string  output_message;

  // Totals
  integer passed;
  integer failed;
  integer reset_unknowns;
  bit     watch_unknowns;

  // Record one check
  task automatic check(input bit ok, input string what);
    if (ok)
      passed++;
    else begin
      failed++;
      $display("FAIL %s", what);
    end
  endtask

  function automatic real wrap_signed(input real value, input real span);
    real wrapped;
    wrapped = value - span * $floor(value / span);
    if (wrapped >= span / 2.0)
      wrapped = wrapped - span;
    return wrapped;
  endfunction

  function automatic real positive_mod(input real value, input real span);
    return value - span * $floor(value / span);
  endfunction

  function automatic integer cycle_mod(input integer value);
    integer result;
    result = value % 704;
    return (result < 0) ? result + 704 : result;
  endfunction

  // Count unknown bits ($isunknown of a concatenation misreads in Icarus)
  function automatic integer unknown_bits(input logic [63:0] bits);
    integer total;
    total = 0;
    for (int i = 0; i < 64; i++)
      if (bits[i] === 1'bx || bits[i] === 1'bz)
        total++;
    return total;
  endfunction

  function automatic integer count_ones15(input logic [14:0] bits);
    integer total;
    total = 0;
    for (int i = 0; i < 15; i++)
      total += (bits[i] === 1'b1) ? 1 : 0;
    return total;
  endfunction

  function automatic bit is_thermometer(input logic [14:0] bits, input integer ones);
    for (int i = 0; i < 15; i++)
      if (bits[i] !== ((i < ones) ? 1'b1 : 1'b0))
        return 1'b0;
    return 1'b1;
  endfunction

  // Sampler word from a ring phase, with a doubtful bit near a crossing
  function automatic logic [10:0] sampler_word(input real theta_value);
    logic [10:0] word;
    real theta;
    real distance;
    theta = positive_mod(theta_value, CYCLE);
    for (int k = 0; k < 11; k++) begin
      word[k] = (positive_mod(theta - (k + 0.5), CYCLE) < 11.0) ^ (k % 2);
      distance = wrap_signed(theta - (k + 0.5), 11.0);
      if (distance < 0.0)
        distance = -distance;
      if (distance < bubble_window)
        word[k] = $random(seed) & 1;
    end
    return word;
  endfunction

  // Put a ring at a phase, only while the logic is held in reset
  task automatic place_ring(input integer ring, input real value);
    phase[ring] = value;
    next_edge[ring] = $rtoi($floor((value - tap_delay) / 11.0)) + 1;
    if (ring == 0)
      tap_p = ((next_edge[ring] % 2) == 1);
    else
      tap_n = ((next_edge[ring] % 2) == 1);
    last_edge_time[ring] = -1.0e9;
  endtask

  // Ring rates from the DAC drive
  task automatic update_rates;
    real gain;
    real drive;
    gain = 8.0 * loop_gain / PERIOD;
    for (int ring = 0; ring < 2; ring++) begin
      if (closed_loop) begin
        drive = gain * (input_term - dac_level);
        rate[ring] = rest_rate[ring] + ((ring == 0) ? drive : -drive);
        if (rate[ring] > 1.75 * rest_rate[ring])
          rate[ring] = 1.75 * rest_rate[ring];
        // A ring starved below its tuning range stops, as the transistor
        // rings do at full scale while the DAC still holds its reset code.
        if (rate[ring] < 0.0)
          rate[ring] = 0.0;
      end else
        rate[ring] = rest_rate[ring];
    end
  endtask

  function automatic real edge_time(input integer ring);
    real target;
    target = 11.0 * next_edge[ring] + tap_delay;
    if (rate[ring] <= 0.0)
      return 1.0e30;
    return last_time + (target - phase[ring]) / rate[ring];
  endfunction

  // Start a case
  task automatic begin_case(input string name);
    case_name = name;
    case_first = rise_index + 1;
    state_errors = 0;
    theta_errors = 0;
    pivot_errors = 0;
    output_errors = 0;
    valid_samples = 0;
    theta_reference_set[0] = 0;
    theta_reference_set[1] = 0;
    $display("case %s", name);
  endtask

  // Close the per-sample checks of a case
  task automatic end_case;
    check(valid_samples > 0, $sformatf("%s: no sample computed", case_name));
    check(state_errors == 0,
          $sformatf("%s: decoded state off by more than one in %0d samples, first %s",
                    case_name, state_errors, state_message));
    check(theta_errors == 0,
          $sformatf("%s: ring phase off by a cycle in %0d samples, first %s",
                    case_name, theta_errors, theta_message));
    check(pivot_errors == 0,
          $sformatf("%s: selected counter changed less than 4.5 states from the sampling edge in %0d samples, first %s",
                    case_name, pivot_errors, pivot_message));
    check(output_errors == 0,
          $sformatf("%s: outputs differ from the phase difference in %0d samples, first %s",
                    case_name, output_errors, output_message));
  endtask

  // Check the decoded phase before the falling edge
  task automatic check_sample;
    integer state [0:1];
    integer theta [0:1];
    bit     use_rise [0:1];
    real    distance;
    real    elapsed;
    real    offset;
    integer unbounded;
    integer difference;
    integer saturated;
    integer coarse;
    integer remainder;
    integer sum;

    expect_valid = (dut.update_rst_n === 1'b1);
    if (!expect_valid) begin
      model_remainder = 0;
      model_slip = 0;
      return;
    end
    valid_samples++;

    state[0] = dut.state_p;
    state[1] = dut.state_n;
    theta[0] = dut.theta_p;
    theta[1] = dut.theta_n;
    use_rise[0] = dut.u_phase_p.use_rise;
    use_rise[1] = dut.u_phase_n.use_rise;
    for (int ring = 0; ring < 2; ring++) begin
      // The selected counter must have changed a quarter to three quarters
      // of a cycle back, widened by one state for the spread of tap delays.
      elapsed = positive_mod(sampled_phase[ring] - tap_delay - (use_rise[ring] ? 0.0 : 11.0), CYCLE);
      if (elapsed < 4.5 || elapsed > 17.5) begin
        if (pivot_errors == 0)
          pivot_message = $sformatf("sample %0d ring %0d state %0d %0s counter changed %.2f states back",
                                    rise_index, ring, state[ring],
                                    use_rise[ring] ? "rising" : "falling", elapsed);
        pivot_errors++;
      end

      distance = wrap_signed(state[ring] - sampled_phase[ring], CYCLE);
      if (distance > 1.0 || distance < -1.0) begin
        if (state_errors == 0)
          state_message = $sformatf("sample %0d ring %0d state %0d phase %.3f",
                                    rise_index, ring, state[ring],
                                    positive_mod(sampled_phase[ring], CYCLE));
        state_errors++;
      end

      offset = wrap_signed(theta[ring] - sampled_phase[ring], WRAP);
      if (!theta_reference_set[ring]) begin
        theta_reference[ring] = offset;
        theta_reference_set[ring] = 1;
      end else if (wrap_signed(offset - theta_reference[ring], WRAP) > 1.5
                   || wrap_signed(offset - theta_reference[ring], WRAP) < -1.5) begin
        if (theta_errors == 0)
          theta_message = $sformatf("sample %0d ring %0d theta %0d phase %.3f moved %.2f (edge %.3f ns from clock)",
                                    rise_index, ring, theta[ring], sampled_phase[ring],
                                    wrap_signed(offset - theta_reference[ring], WRAP),
                                    sampled_edge_offset[ring]);
        theta_errors++;
      end
    end

    // Reference arithmetic from the two ring phases
    // The slip is the phase dropped so far while the code was saturated. The
    // difference less the slip is taken in +/-352, and whatever the 8-bit
    // range cannot hold is added to the slip for the next sample.
    unbounded = cycle_mod(theta[0] - theta[1] - model_slip);
    if (unbounded >= 352)
      unbounded -= 704;
    difference = unbounded;
    if (difference > 127)
      difference = 127;
    if (difference < -128)
      difference = -128;
    saturated = (difference != unbounded);
    model_slip = cycle_mod(model_slip + unbounded - difference);
    coarse = (difference >= 0) ? difference / 16 : -((-difference + 15) / 16);
    remainder = difference - 16 * coarse;
    sum = difference - model_remainder + 8;
    if (sum > 255)
      sum = 255;
    if (sum < -256)
      sum = -256;
    expect_code = sum;
    expect_ovr = saturated;
    expect_high_p = 7 - coarse;
    expect_high_n = 8 + coarse;
    model_remainder = remainder;
  endtask

  // Compare the outputs after the falling edge
  task automatic check_outputs;
    integer code_value;
    bit     unknown;

    unknown = (unknown_bits({sel_p, sel_n, code, ovr}) != 0);
    if (watch_unknowns && unknown) begin
      reset_unknowns += unknown_bits({sel_p, sel_n, code, ovr});
    end

    code_value = $signed(code);
    code_record[rise_index] = code_value;
    ovr_record[rise_index] = ovr;
    valid_record[rise_index] = expect_valid;
    if (!expect_valid)
      return;

    if (unknown || code_value != expect_code || ovr !== expect_ovr
        || !is_thermometer(sel_p, expect_high_p) || !is_thermometer(sel_n, expect_high_n)
        || count_ones15(sel_p) + count_ones15(sel_n) != 15) begin
      if (output_errors == 0)
        output_message = $sformatf("sample %0d code %0d ovr %b sel_p %b sel_n %b, expected code %0d ovr %0d with %0d and %0d high",
                                   rise_index, code_value, ovr, sel_p, sel_n,
                                   expect_code, expect_ovr, expect_high_p, expect_high_n);
      output_errors++;
    end
  endtask

  // Advance time, ring phases, taps, samplers and DAC together
  task automatic run_until(input real stop_time);
    real t_next;
    real t_edge [0:1];
    bit  done;
    done = 0;
    while (!done) begin
      t_next = stop_time;
      for (int ring = 0; ring < 2; ring++) begin
        t_edge[ring] = edge_time(ring);
        if (t_edge[ring] < t_next)
          t_next = t_edge[ring];
      end
      if (next_clock < t_next)
        t_next = next_clock;
      if (ph_pending && ph_time < t_next)
        t_next = ph_time;
      if (dac_pending && dac_time < t_next)
        t_next = dac_time;
      if (t_next > $realtime)
        #(t_next - $realtime);

      for (int ring = 0; ring < 2; ring++)
        phase[ring] += rate[ring] * ($realtime - last_time);
      last_time = $realtime;

      if (ph_pending && ph_time <= $realtime + 0.0006) begin
        ph_p = ph_next[0];
        ph_n = ph_next[1];
        ph_pending = 0;
      end

      if (dac_pending && dac_time <= $realtime + 0.0006) begin
        dac_pending = 0;
        check_outputs;
        dac_level = (count_ones15(sel_n) - count_ones15(sel_p)) / 2.0;
        update_rates;
      end

      for (int ring = 0; ring < 2; ring++)
        if (t_edge[ring] <= $realtime + 0.0006) begin
          if (ring == 0)
            tap_p = ((next_edge[ring] % 2) == 0);
          else
            tap_n = ((next_edge[ring] % 2) == 0);
          last_edge_time[ring] = $realtime;
          next_edge[ring]++;
        end

      if (next_clock <= $realtime + 0.0006) begin
        if (next_clock_rises) begin
          clk = 1'b1;
          rise_index++;
          for (int ring = 0; ring < 2; ring++) begin
            sampled_phase[ring] = phase[ring];
            sampled_edge_offset[ring] = last_edge_time[ring] - $realtime;
            ph_next[ring] = sampler_word(phase[ring]);
          end
          ph_time = $realtime + decision_delay;
          ph_pending = 1;
        end else begin
          check_sample;
          clk = 1'b0;
          dac_time = $realtime + ctrl_delay;
          dac_pending = 1;
        end
        next_clock_rises = !next_clock_rises;
        next_clock = next_clock + PERIOD / 2.0;
      end

      if ($realtime >= stop_time - 0.0006)
        done = 1;
    end
  endtask

  // Run to a point 100 ns after the rising edge that is count samples ahead
  task automatic run_samples(input integer count);
    real rise_time;
    rise_time = next_clock_rises ? next_clock : next_clock + PERIOD / 2.0;
    run_until(rise_time + (count - 1) * PERIOD + 100.0);
  endtask

  // Earliest sample from which every later one is in the lock band
  function automatic integer relock_samples(input integer first, input integer last,
                                            input real expected);
    integer lock_start;
    lock_start = last + 1;
    for (int n = last; n >= first; n--) begin
      if (!valid_record[n] || ovr_record[n]
          || code_record[n] > expected + 32.0 || code_record[n] < expected - 32.0)
        break;
      lock_start = n;
    end
    return lock_start - first;
  endfunction

  function automatic real mean_code(input integer first, input integer count);
    real total;
    total = 0.0;
    for (int n = first; n < first + count; n++)
      total += code_record[n];
    return total / count;
  endfunction

  // Judge relock and the mean code after an event
  task automatic judge_lock(input string label, input integer event_sample, input real expected);
    integer first;
    integer relock;
    real    mean;
    first = event_sample;
    while (first < rise_index && !valid_record[first])
      first++;
    relock = relock_samples(first, first + 79, expected);
    mean = mean_code(first + 16, 64);
    $display("  %s: relock after %0d samples, mean code %.2f (expected %.1f)",
             label, relock, mean, expected);
    check(relock <= 16, $sformatf("%s: %s relocked after %0d samples, more than 16",
                                  case_name, label, relock));
    check(mean <= expected + 1.0 && mean >= expected - 1.0,
          $sformatf("%s: %s mean code %.2f, expected %.1f within 1 LSB",
                    case_name, label, mean, expected));
  endtask

  // Release reset at a given time, holding the input
  task automatic reset_release;
    rst_n = 1'b0;
    run_samples(3);
    rst_n = 1'b1;
  endtask

  // Loop start, steps and over-range at one loop gain
  task automatic loop_cases(input real gain);
    integer event_sample;
    integer ovr_seen;
    integer wrong_side;
    real levels [0:7];

    closed_loop = 1;
    loop_gain = gain;
    tap_delay = 1.0;
    rest_rate[0] = REST_RATE;
    rest_rate[1] = REST_RATE;

    // Reset at plus and minus full scale
    for (int sign = 1; sign >= -1; sign -= 2) begin
      begin_case($sformatf("R1 b=%.2f reset at %0sFS", gain, sign > 0 ? "+" : "-"));
      input_term = sign * FULL_SCALE;
      reset_release;
      event_sample = rise_index + 1;
      run_samples(90);
      judge_lock("start", event_sample, 16.0 * input_term);
      end_case;
    end

    // Step from -FS to +FS
    begin_case($sformatf("R1 b=%.2f step -FS to +FS", gain));
    input_term = FULL_SCALE;
    event_sample = rise_index + 1;
    run_samples(90);
    judge_lock("step", event_sample, 16.0 * input_term);
    end_case;

    // Over-range and back to several levels up to the edge of the DAC range
    levels[0] = 0.0;
    levels[1] = FULL_SCALE;
    levels[2] = 7.0;
    levels[3] = 7.5;
    levels[4] = 0.0;
    levels[5] = -FULL_SCALE;
    levels[6] = -7.0;
    levels[7] = -7.5;
    for (int k = 0; k < 8; k++) begin
      real over;
      over = (k < 4) ? 1.5 * FULL_SCALE : -1.5 * FULL_SCALE;
      begin_case($sformatf("R1 b=%.2f %0s1.5FS and back to x=%.1f", gain,
                           over > 0 ? "+" : "-", levels[k]));
      input_term = over;
      event_sample = rise_index + 1;
      run_samples(120);
      ovr_seen = 0;
      for (int n = event_sample; n <= rise_index; n++)
        ovr_seen += ovr_record[n];
      check(ovr_seen > 0, $sformatf("%s: over-range flag never set", case_name));

      // Hold at full scale of the input's sign for the whole over-range
      // stretch, up to the last sample already recorded at its falling edge. A
      // wrapped phase difference would swing the code across zero.
      wrong_side = 0;
      for (int n = event_sample + 4; n < rise_index; n++)
        if ((over > 0 && code_record[n] < 96) || (over < 0 && code_record[n] > -96))
          wrong_side++;
      check(wrong_side == 0, $sformatf("%s: %0d held samples below full scale or of the wrong sign",
                                       case_name, wrong_side));
      input_term = levels[k];
      event_sample = rise_index + 1;
      run_samples(90);
      judge_lock("return", event_sample, 16.0 * input_term);
      end_case;
    end
  endtask

  // Tap edge swept across the sampling edge
  task automatic sweep_case(input integer ring, input bit falling_edge, input real step,
                            input real delay);
    real    now;
    real    target_time;
    real    start_offset;
    integer edge_index;
    integer first_sample;
    integer near_before;
    integer near_after;

    begin_case($sformatf("R2 sweep ring %s %0s tap edge %+0.0f ps per sample, tap delay %.0f",
                         ring == 0 ? "P" : "N", falling_edge ? "falling" : "rising",
                         step * 1000.0, delay));
    closed_loop = 0;
    tap_delay = delay;
    rst_n = 1'b0;
    run_samples(2);

    // Drift the tap edge by step against the clock every sample
    now = $realtime;
    rest_rate[ring] = 2.0 * CYCLE / (PERIOD + step);
    rest_rate[1 - ring] = 0.9 * REST_RATE;
    update_rates;
    start_offset = (step > 0.0) ? -1.0 : 1.0;
    first_sample = rise_index + 10;
    target_time = now - 100.0 + 10.0 * PERIOD + start_offset;
    edge_index = $rtoi($ceil((rate[ring] * (target_time - now) - delay) / 11.0)) + 2;
    if ((edge_index % 2 == 1) != falling_edge)
      edge_index++;
    place_ring(ring, 11.0 * edge_index + delay - rate[ring] * (target_time - now));
    place_ring(1 - ring, 7.3 + 3.1 * ring);

    run_until(now + 50.0);
    rst_n = 1'b1;
    run_samples(10);

    // Follow the sweep and note where the tap edge was
    near_before = 0;
    near_after = 0;
    for (int n = 0; n < 41; n++) begin
      real edge_offset;
      run_samples(1);
      edge_offset = last_edge_time[ring] - (now - 100.0 + (rise_index - first_sample + 10) * PERIOD);
      if (n == 0 || n == 20 || n == 40)
        $display("  sample %0d: tap edge %.3f ns from the clock edge", rise_index, edge_offset);
      if (edge_offset > -1.0001 && edge_offset < -0.0001)
        near_before++;
      if (edge_offset < 1.0001 && edge_offset > -0.0001)
        near_after++;
    end
    check(near_before >= 19 && near_after >= 19,
          $sformatf("%s: sweep placed %0d edges before and %0d after the clock edge",
                    case_name, near_before, near_after));
    end_case;
    rest_rate[0] = REST_RATE;
    rest_rate[1] = REST_RATE;
  endtask

  // Reset released at every tap phase
  task automatic reset_phase_case(input integer step_index);
    real now;
    begin_case($sformatf("R2 reset released at ring phase %.1f", step_index * 0.5));
    closed_loop = 1;
    loop_gain = 1.0;
    input_term = 2.0;
    tap_delay = 1.0;
    rest_rate[0] = REST_RATE;
    rest_rate[1] = 1.03 * REST_RATE;
    rst_n = 1'b0;
    run_samples(2);
    now = $realtime;
    update_rates;
    place_ring(0, 0.5 * step_index - 50.0 * rate[0] + 22.0);
    place_ring(1, 21.0 - 0.5 * step_index - 50.0 * rate[1] + 22.0);
    run_until(now + 50.0);
    rst_n = 1'b1;
    run_samples(16);
    end_case;
  endtask

  // Unknown outputs around reset
  task automatic reset_test;
    integer unknowns_before;
    integer unknown_count;

    $display("case reset: outputs known with reset asserted before any clock");
    #1;
    unknown_count = unknown_bits({sel_p, sel_n, code, ovr});
    reset_unknowns += unknown_count;
    check(unknown_count == 0,
          $sformatf("reset: %0d output bits unknown with reset asserted before any edge", unknown_count));
    check(unknown_bits({dut.rise_p, dut.fall_p, dut.rise_n, dut.fall_n,
                        dut.sampled_rise_p, dut.sampled_fall_p,
                        dut.sampled_rise_n, dut.sampled_fall_n,
                        dut.last_remainder, dut.slip, dut.update_rst_n, dut.sample_rst_n}) == 0,
          "reset: a register of a tap or clock domain is unknown in reset");
    check(sel_p === 15'h007f && sel_n === 15'h00ff && code === 9'd0 && ovr === 1'b0,
          $sformatf("reset: outputs in reset are sel_p %b sel_n %b code %0d ovr %b",
                    sel_p, sel_n, code, ovr));
    last_time = $realtime;

    $display("case reset: release and run");
    watch_unknowns = 1;
    unknowns_before = reset_unknowns;
    closed_loop = 1;
    loop_gain = 1.0;
    input_term = 0.0;
    tap_delay = 1.0;
    run_samples(2);
    rst_n = 1'b1;
    run_samples(12);
    check(reset_unknowns == unknowns_before,
          $sformatf("reset: %0d output bits unknown after release", reset_unknowns - unknowns_before));

    $display("case reset: asynchronous assertion between edges");
    input_term = 4.0;
    run_samples(12);
    run_until($realtime + 37.0);
    rst_n = 1'b0;
    #1;
    last_time = $realtime;
    for (int ring = 0; ring < 2; ring++)
      phase[ring] += rate[ring] * 1.0;
    check(sel_p === 15'h007f && sel_n === 15'h00ff && code === 9'd0 && ovr === 1'b0,
          $sformatf("reset: outputs 1 ns after asynchronous assertion are sel_p %b sel_n %b code %0d ovr %b",
                    sel_p, sel_n, code, ovr));
    run_samples(3);
    rst_n = 1'b1;
    run_samples(12);
    check(reset_unknowns == unknowns_before,
          $sformatf("reset: %0d output bits unknown after the second release", reset_unknowns - unknowns_before));
  endtask

  initial begin
    passed = 0;
    failed = 0;
    reset_unknowns = 0;
    watch_unknowns = 0;
    seed = 20240611;

    // Reset asserted from the first instant, clock and taps idle
    clk = 1'b0;
    tap_p = 1'b0;
    tap_n = 1'b0;
    ph_p = '0;
    ph_n = '0;
    rst_n = 1'b0;

    ctrl_delay = 20.0;
    decision_delay = 10.0;
    bubble_window = 0.05;
    tap_delay = 1.0;
    input_term = 0.0;
    loop_gain = 1.0;
    closed_loop = 1;
    dac_level = 0.5;
    rest_rate[0] = REST_RATE;
    rest_rate[1] = REST_RATE;
    last_time = 0.0;
    rise_index = 0;
    next_clock = 100.0;
    next_clock_rises = 1;
    ph_pending = 0;
    dac_pending = 0;
    model_remainder = 0;
    model_slip = 0;
    expect_valid = 0;
    for (int n = 0; n < MAX_SAMPLES; n++) begin
      valid_record[n] = 0;
      ovr_record[n] = 0;
      code_record[n] = 0;
    end
    place_ring(0, 3.2);
    place_ring(1, 14.7);
    update_rates;

    reset_test;

    $display("R1: loop start, step and over-range");
    loop_cases(1.0);
    loop_cases(0.85);
    loop_cases(1.15);

    $display("R2: tap edge across the sampling edge");
    for (int ring = 0; ring < 2; ring++)
      for (int falling_edge = 0; falling_edge < 2; falling_edge++)
        for (int direction = 0; direction < 2; direction++)
          for (int delay = 0; delay <= 2; delay++)
            sweep_case(ring, falling_edge, direction ? 0.05 : -0.05, delay);

    $display("R2: reset released at every tap phase");
    for (int k = 0; k < 44; k++)
      reset_phase_case(k);

    $display("failures = %0d", failed);
    $display("reset_unknowns = %0d", reset_unknowns);
    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end
endmodule
