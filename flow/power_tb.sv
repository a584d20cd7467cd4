// Switching activity of the routed adc_logic
`timescale 1ns/1ps

module power_tb;
  localparam real PERIOD = 500.0;
  localparam real STEP = 0.5;
  localparam real REST_HZ = 4.29e6;
  localparam real TONE_HZ = 10.0e3;
  localparam real DEPTH = 0.016;
  localparam real DECISION = 10.0;
  localparam real RELEASE = 2000.0;
  localparam real STOP = 102000.0;
  localparam real PI = 3.14159265358979;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        tap_p = 1'b0;
  logic        tap_n = 1'b0;
  logic [10:0] ph_p = '0;
  logic [10:0] ph_n = '0;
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

  function automatic real wrap(input real value);
    return value - 22.0 * $floor(value / 22.0);
  endfunction

  // Sampler k sits between ring nodes k and k+1, odd samplers inverted
  function automatic logic [10:0] sampler_word(input real theta);
    logic [10:0] word;
    for (int k = 0; k < 11; k++)
      word[k] = (wrap(theta - (k + 0.5)) < 11.0) ^ (k % 2);
    return word;
  endfunction

  real theta_p = 3.2;
  real theta_n = 3.7;
  real now = 0.0;
  real swing;
  real decided_at = -1.0;
  logic [10:0] word_p, word_n;
  integer samples = 0;
  logic last_clk = 1'b0;
  integer lowest = 255;
  integer highest = -256;

  initial begin
    $dumpfile("power_tb.vcd");
    $dumpvars(0, power_tb.dut);

    // Step both rings, modulated apart by a 10 kHz tone of half scale
    while (now < STOP) begin
      #(STEP);
      now = now + STEP;
      swing = DEPTH * $sin(2.0 * PI * TONE_HZ * now * 1.0e-9);
      theta_p = wrap(theta_p + 22.0 * REST_HZ * (1.0 + swing) * STEP * 1.0e-9);
      theta_n = wrap(theta_n + 22.0 * REST_HZ * (1.0 - swing) * STEP * 1.0e-9);
      tap_p = (wrap(theta_p - 1.0) < 11.0);
      tap_n = (wrap(theta_n - 1.0) < 11.0);

      clk = (now - PERIOD * $floor(now / PERIOD)) < PERIOD / 2.0;
      if (now >= RELEASE)
        rst_n = 1'b1;

      // Sample the rings on the rising edge and decide a little later
      if (clk && !last_clk) begin
        if (rst_n && $signed(code) < lowest)
          lowest = $signed(code);
        if (rst_n && $signed(code) > highest)
          highest = $signed(code);
        word_p = sampler_word(theta_p);
        word_n = sampler_word(theta_n);
        decided_at = now + DECISION;
        samples = samples + 1;
      end
      if (decided_at >= 0.0 && now >= decided_at) begin
        ph_p = word_p;
        ph_n = word_n;
        decided_at = -1.0;
      end
      last_clk = clk;
    end

    $display("power_tb: %0d clock cycles, codes %0d to %0d", samples, lowest, highest);
    $finish(0);
  end
endmodule
