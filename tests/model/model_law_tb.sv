// Tests of the model's tuning law
// Loads the parameter files of tests/cases/ into the model one after the
// other and checks its law against known answers. Each check prints a PASS or
// a FAIL line; tests/model/run.tcl counts them and runs the file that the
// model must refuse.
`timescale 1ns/1fs

module model_law_tb;
  localparam real STATES = 22.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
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

  string cases = "tests/cases";
  int    passed = 0;
  int    failed = 0;

  function void check(input string name, input bit ok, input string message);
    if (ok) begin
      passed++;
      $display("PASS %s", name);
    end else begin
      failed++;
      $display("FAIL %s: %s", name, message);
    end
  endfunction

  function real magnitude(input real x);
    return (x < 0.0) ? -x : x;
  endfunction

  // Error relative to a scale, which is the larger of |expected| and a floor
  function bit near(input real value, input real expected, input real tolerance,
                    input real floor);
    real scale;
    scale = magnitude(expected) > floor ? magnitude(expected) : floor;
    return magnitude(value - expected) <= tolerance * scale;
  endfunction

  task load(input string name);
    dut.read_params({cases, "/", name});
    dut.build_law;
  endtask

  // The quadratics of model_law_quadratic.params
  function real quadratic(input int ring, input real v);
    return (ring == 0) ? 4.0e6 + 1.8e7 * v - 2.0e7 * v * v
                       : 4.0e6 - 1.8e7 * v - 1.5e7 * v * v;
  endfunction

  function real quadratic_slope(input int ring, input real v);
    return (ring == 0) ? 1.8e7 - 4.0e7 * v : -1.8e7 - 3.0e7 * v;
  endfunction

  // Expected law beyond the quadratic table: the end tangent, clamped at 0
  function real quadratic_outside(input int ring, input real v);
    real end_v;
    real f;
    end_v = (v < 0.0) ? -0.15 : 0.15;
    f = quadratic(ring, end_v) + quadratic_slope(ring, end_v) * (v - end_v);
    return (f > 0.0) ? f : 0.0;
  endfunction

  // Slope at raw table point i from the parabola through its neighbours
  // (three-point slope), or through the three end points at an end
  function real table_slope(input int ring, input int i);
    real x0, x1, x2, y0, y1, y2;
    real h0, h1, d0, d1;
    int  n;
    n = dut.table_size;
    if (i == 0) begin
      x0 = dut.tune_vd[0]; x1 = dut.tune_vd[1]; x2 = dut.tune_vd[2];
      y0 = dut.tune_f[ring][0]; y1 = dut.tune_f[ring][1]; y2 = dut.tune_f[ring][2];
    end else if (i == n - 1) begin
      x0 = dut.tune_vd[n - 3]; x1 = dut.tune_vd[n - 2]; x2 = dut.tune_vd[n - 1];
      y0 = dut.tune_f[ring][n - 3]; y1 = dut.tune_f[ring][n - 2]; y2 = dut.tune_f[ring][n - 1];
    end else begin
      x0 = dut.tune_vd[i - 1]; x1 = dut.tune_vd[i]; x2 = dut.tune_vd[i + 1];
      y0 = dut.tune_f[ring][i - 1]; y1 = dut.tune_f[ring][i]; y2 = dut.tune_f[ring][i + 1];
    end
    // Derivative of the Lagrange parabola through the three points
    h0 = x1 - x0;
    h1 = x2 - x1;
    d0 = (y1 - y0) / h0;
    d1 = (y2 - y1) / h1;
    if (i == 0)
      return d0 - h0 * (d1 - d0) / (h0 + h1);
    if (i == n - 1)
      return d1 + h1 * (d1 - d0) / (h0 + h1);
    return d0 + h0 * (d1 - d0) / (h0 + h1);
  endfunction

  // Phase of one ring over a step, by Simpson's rule on the law itself
  function real numeric_phase(input int ring, input real lag, input real target,
                              input real tau, input real h);
    int  steps;
    real dt;
    real sum;
    real t;
    real weight;
    steps = 20000;
    dt = h / steps;
    sum = 0.0;
    for (int k = 0; k <= steps; k++) begin
      t = k * dt;
      weight = (k == 0 || k == steps) ? 1.0 : (k % 2 == 1) ? 4.0 : 2.0;
      sum = sum + weight * dut.frequency_at(ring, target + (lag - target) * $exp(-t / tau));
    end
    return STATES * sum * dt / 3.0;
  endfunction

  // Run the model's own integration over one step and compare both rings
  task phase_step(input string name, input real lag, input real target, input real h);
    real expected_p;
    real expected_n;
    real tau;
    real lag_after;
    tau = dut.tau;
    dut.ctrl_lag = lag;
    dut.ctrl_target = target;
    dut.last_time = 0.0;
    dut.phase_p = 0.0;
    dut.phase_n = 0.0;
    // No tap edge within reach
    dut.edge_p = 1 << 30;
    dut.edge_n = 1 << 30;
    dut.segment = -1;
    dut.advance(h);
    expected_p = numeric_phase(0, lag, target, tau, h);
    expected_n = numeric_phase(1, lag, target, tau, h);
    check({name, " ring p"}, near(dut.phase_p, expected_p, 1.0e-7, 1.0e-3),
          $sformatf("closed form %.9f, numerical %.9f states", dut.phase_p, expected_p));
    check({name, " ring n"}, near(dut.phase_n, expected_n, 1.0e-7, 1.0e-3),
          $sformatf("closed form %.9f, numerical %.9f states", dut.phase_n, expected_n));
    lag_after = target + (lag - target) * $exp(-h / tau);
    check({name, " lag"}, near(dut.ctrl_lag, lag_after, 1.0e-9, 1.0e-3),
          $sformatf("lag ends at %.9f V, not %.9f V", dut.ctrl_lag, lag_after));
  endtask

  initial begin
    real v;
    real f;
    real worst;
    real delta;
    real left;
    real right;
    real expected;
    real tau;
    real crossing;
    real need;
    real t;
    bit  ok;
    bit  found;
    int  n;
    void'($value$plusargs("cases=%s", cases));
    #1;

    // 1. A table sampled from quadratics is reproduced between its points,
    // and continues as the end tangent beyond them
    load("model_law_quadratic.params");
    n = dut.table_size;
    for (int ring = 0; ring < 2; ring++) begin
      worst = 0.0;
      ok = 1;
      for (int i = 0; i < n - 1; i++)
        for (int k = 0; k <= 8; k++) begin
          v = dut.tune_vd[i] + (dut.tune_vd[i + 1] - dut.tune_vd[i]) * k / 8.0;
          f = dut.frequency_at(ring, v);
          if (magnitude(f - quadratic(ring, v)) > worst)
            worst = magnitude(f - quadratic(ring, v));
        end
      check($sformatf("quadratic reproduced, ring %0d (%0s with vd)", ring,
                      (ring == 0) ? "rising" : "falls"),
            worst < 1.0e-3, $sformatf("worst error %.3g Hz", worst));
      worst = 0.0;
      for (int k = 0; k < 6; k++) begin
        v = (k < 3) ? -0.15 - 0.01 * (k + 1) : 0.15 + 0.01 * (k - 2);
        if (magnitude(dut.frequency_at(ring, v) - quadratic_outside(ring, v)) > worst)
          worst = magnitude(dut.frequency_at(ring, v) - quadratic_outside(ring, v));
      end
      check($sformatf("end tangent beyond the table, ring %0d", ring), worst < 1.0e-3,
            $sformatf("worst error %.3g Hz", worst));
    end

    // 2. A ring extrapolated past its last running point stops at 0 Hz, at the
    // tangent's zero crossing, which is a segment boundary, and stays there
    for (int ring = 0; ring < 2; ring++) begin
      // ring p falls to 0 below the table, ring n above it
      v = (ring == 0) ? -0.15 : 0.15;
      crossing = v - quadratic(ring, v) / quadratic_slope(ring, v);
      found = 0;
      for (int k = 0; k < dut.bound_count; k++)
        if (magnitude(dut.bound[k] - crossing) < 1.0e-12)
          found = 1;
      check($sformatf("zero crossing is a boundary, ring %0d", ring), found,
            $sformatf("no boundary at %.6f V", crossing));
      delta = (ring == 0) ? -1.0 : 1.0;
      f = dut.frequency_at(ring, crossing - delta * 1.0e-3);
      expected = magnitude(quadratic_slope(ring, v)) * 1.0e-3;
      check($sformatf("running just before the stop, ring %0d", ring),
            near(f, expected, 1.0e-6, 1.0), $sformatf("%.3f Hz, not %.3f Hz", f, expected));
      ok = 1;
      for (int k = 0; k < 5; k++) begin
        v = crossing + delta * ((k == 0) ? 1.0e-6 : 0.01 * k * k);
        if (dut.frequency_at(ring, v) != 0.0)
          ok = 0;
      end
      if (dut.frequency_at(ring, crossing + delta * 10.0) != 0.0)
        ok = 0;
      check($sformatf("stopped beyond the crossing, ring %0d", ring), ok,
            "a frequency other than 0 beyond the zero crossing");
      // The other ring keeps rising along its tangent
      v = (ring == 0) ? -0.4 : 0.4;
      f = dut.frequency_at(1 - ring, v);
      expected = quadratic_outside(1 - ring, v);
      check($sformatf("ring %0d keeps its tangent beyond the table", 1 - ring),
            near(f, expected, 1.0e-9, 1.0), $sformatf("%.3f Hz, not %.3f Hz", f, expected));
    end

    // 3. The phase over a step with the lag, closed form against a numerical
    // integral of the law
    tau = dut.tau;
    phase_step("phase within one segment", 0.02, 0.035, 2.0 * tau);
    phase_step("phase over several table points, rising", -0.12, 0.09, 3.0 * tau);
    phase_step("phase over several table points, falling", 0.14, -0.06, 1.5 * tau);
    phase_step("phase into the stopped ring n", 0.05, 0.3, 4.0 * tau);
    phase_step("phase into the stopped ring p", 0.0, -0.25, 4.0 * tau);
    phase_step("phase settled", 0.01, 0.01, 0.5 * tau);

    // The bracketed Newton search finds the time of a given phase
    dut.ctrl_lag = 0.02;
    dut.ctrl_target = 0.036;
    dut.segment = -1;
    dut.select_segment;
    dut.lag_terms;
    need = 0.3 * dut.phase_gain(dut.gn0, dut.gn1, dut.gn2, dut.gn3, 2.0 * tau,
                                $exp(-2.0));
    t = dut.time_to_gain(dut.gn0, dut.gn1, dut.gn2, dut.gn3, need, 2.0 * tau);
    f = numeric_phase(1, 0.02, 0.036, tau, t);
    check("time to gain a phase", near(f, need, 1.0e-7, 1.0e-3),
          $sformatf("%.9f states at the time found, not %.9f", f, need));

    // 4. The slope is continuous across every table point of a curved table
    // and equals the three-point slope there
    load("model_law_curved.params");
    n = dut.table_size;
    delta = 1.0e-7;
    for (int ring = 0; ring < 2; ring++)
      for (int i = 0; i < n; i++) begin
        v = dut.tune_vd[i];
        left = (dut.frequency_at(ring, v) - dut.frequency_at(ring, v - delta)) / delta;
        right = (dut.frequency_at(ring, v + delta) - dut.frequency_at(ring, v)) / delta;
        expected = table_slope(ring, i);
        check($sformatf("slope at point %0d, ring %0d", i, ring),
              near(left, expected, 1.0e-4, 0.0) && near(right, expected, 1.0e-4, 0.0),
              $sformatf("left %.6g, right %.6g, three-point %.6g Hz/V", left, right, expected));
      end
    // and the table points themselves are on the law
    worst = 0.0;
    for (int ring = 0; ring < 2; ring++)
      for (int i = 0; i < n; i++)
        if (magnitude(dut.frequency_at(ring, dut.tune_vd[i]) - dut.tune_f[ring][i]) > worst)
          worst = magnitude(dut.frequency_at(ring, dut.tune_vd[i]) - dut.tune_f[ring][i]);
    check("curved table points on the law", worst < 1.0e-3,
          $sformatf("worst error %.3g Hz", worst));
    phase_step("phase over the curved table", -0.2, 0.13, 3.0 * tau);

    // 5. Table points with a stopped ring are dropped, and the law is the one
    // of the running points
    load("model_law_stopped.params");
    check("stopped points dropped", dut.table_size == 15 && dut.run_size == 10,
          $sformatf("%0d running points of %0d, not 10 of 15", dut.run_size, dut.table_size));
    worst = 0.0;
    for (int ring = 0; ring < 2; ring++)
      for (int k = 0; k <= 70; k++) begin
        v = -0.35 + 0.01 * k;
        expected = (v < -0.15 || v > 0.15) ? quadratic_outside(ring, v) : quadratic(ring, v);
        if (magnitude(dut.frequency_at(ring, v) - expected) > worst)
          worst = magnitude(dut.frequency_at(ring, v) - expected);
      end
    check("law without the stopped points", worst < 1.0e-3,
          $sformatf("worst error %.3g Hz", worst));

    $display("model_law_tb done");
    $finish;
  end
endmodule
