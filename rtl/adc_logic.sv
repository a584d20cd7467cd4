// Loop logic of the ring oscillator ADC
`timescale 1ns/1ps

module adc_logic (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        tap_p,
  input  logic        tap_n,
  input  logic [10:0] ph_p,
  input  logic [10:0] ph_n,
  output logic [14:0] sel_p,
  output logic [14:0] sel_n,
  output logic [8:0]  code,
  output logic        ovr
);
  logic [4:0] rise_p, fall_p, rise_n, fall_n;
  logic       ready_p, ready_n;
  logic       idle_p, idle_n;
  logic [1:0] level_p, level_n;
  logic       sampled_idle_p, sampled_idle_n;
  logic       held_high_p, held_high_n;
  logic       sample_rst_n;
  logic       update_rst_n;
  logic [4:0] sampled_rise_p, sampled_fall_p, sampled_rise_n, sampled_fall_n;
  logic [4:0] state_p, state_n;
  logic [9:0] theta_p, theta_n;

  logic signed [10:0] phase_difference;
  logic signed [11:0] slipped;
  logic signed [10:0] wrapped;
  logic signed [9:0]  slip;
  logic signed [10:0] slip_target;
  logic signed [9:0]  slip_next;
  logic signed [7:0]  difference;
  logic               saturated;
  logic signed [3:0]  coarse;
  logic [3:0]         remainder;
  logic [3:0]         last_remainder;
  logic [4:0]         high_p, high_n;
  logic signed [9:0]  output_sum;
  logic [8:0]         output_code;

  // Count each ring in its own tap domains
  ring_counter u_counter_p (
    .tap       (tap_p),
    .rst_n     (rst_n),
    .count_rise(rise_p),
    .count_fall(fall_p),
    .running   (ready_p),
    .idle      (idle_p)
  );

  ring_counter u_counter_n (
    .tap       (tap_n),
    .rst_n     (rst_n),
    .count_rise(rise_n),
    .count_fall(fall_n),
    .running   (ready_n),
    .idle      (idle_n)
  );

  // Release the clock domain once both rings count, or after a wait
  // At full-scale input the DAC still holds its reset code, which can starve
  // one ring until it stops. That ring never releases its own domain, so the
  // sampling domain starts without it after WAIT_CYCLES clock cycles and the
  // DAC restarts the ring. Its counter counts from the release of rst_n, so
  // it joins without a step.
  localparam int WAIT_CYCLES = 4;
  logic       clock_rst_n;
  logic [2:0] wait_count;
  logic       waited;

  reset_sync u_clock_sync (
    .clk       (clk),
    .rst_n     (rst_n),
    .rst_sync_n(clock_rst_n)
  );

  always_ff @(posedge clk or negedge clock_rst_n)
    if (!clock_rst_n)
      wait_count <= '0;
    else if (!waited)
      wait_count <= wait_count + 3'd1;

  assign waited = (wait_count == 3'(WAIT_CYCLES));

  reset_sync u_sample_sync (
    .clk       (clk),
    .rst_n     (rst_n & ((ready_p & ready_n) | waited)),
    .rst_sync_n(sample_rst_n)
  );

  // Synchronise the tap levels
  // A ring that the reset code has stopped holds its tap still, so the
  // synchronised level is exact wherever it is used.
  always_ff @(posedge clk or negedge clock_rst_n)
    if (!clock_rst_n) begin
      level_p <= '0;
      level_n <= '0;
    end else begin
      level_p <= {level_p[0], tap_p};
      level_n <= {level_n[0], tap_n};
    end

  // Capture the counters at the sampling instant
  // Only the counter that the decoded state selects is used, and that one
  // last changed at least five ring states before this edge.
  always_ff @(posedge clk or negedge sample_rst_n)
    if (!sample_rst_n) begin
      sampled_rise_p <= '0;
      sampled_fall_p <= '0;
      sampled_rise_n <= '0;
      sampled_fall_n <= '0;
      sampled_idle_p <= 1'b0;
      sampled_idle_n <= 1'b0;
      update_rst_n   <= 1'b0;
    end else begin
      sampled_rise_p <= rise_p;
      sampled_fall_p <= fall_p;
      sampled_rise_n <= rise_n;
      sampled_fall_n <= fall_n;
      sampled_idle_p <= idle_p;
      sampled_idle_n <= idle_n;
      update_rst_n   <= 1'b1;
    end

  // Flag a ring that has not moved since the release with its tap high
  // Its last rising edge came before the release and was not counted, so
  // the falling copy already stands for the cycle in progress and is taken
  // without the usual step of one. The flag falls at the first tap edge.
  // When that edge is a rising one the synchronised level is still low, so
  // the flag never rises.
  assign held_high_p = sampled_idle_p & level_p[1];
  assign held_high_n = sampled_idle_n & level_n[1];

  // Decode the sampler words
  phase_decoder u_decoder_p (.word(ph_p), .state(state_p));
  phase_decoder u_decoder_n (.word(ph_n), .state(state_n));

  ring_phase u_phase_p (
    .state    (state_p),
    .gray_rise(sampled_rise_p),
    .gray_fall(sampled_fall_p),
    .held_high(held_high_p),
    .theta    (theta_p)
  );

  ring_phase u_phase_n (
    .state    (state_n),
    .gray_rise(sampled_rise_n),
    .gray_fall(sampled_fall_n),
    .held_high(held_high_n),
    .theta    (theta_n)
  );

  // Take the difference less the slip modulo 704 and saturate it to 8 bits
  assign phase_difference = $signed({1'b0, theta_p}) - $signed({1'b0, theta_n});
  assign slipped = 12'(phase_difference) - 12'(slip);
  assign wrapped = (slipped >= 12'sd352) ? 11'(slipped - 12'sd704)
                 : (slipped < -12'sd352) ? 11'(slipped + 12'sd704)
                 : 11'(slipped);
  assign saturated  = (wrapped > 11'sd127) || (wrapped < -11'sd128);
  assign difference = (wrapped > 11'sd127) ? 8'sd127
                    : (wrapped < -11'sd128) ? -8'sd128
                    : wrapped[7:0];
  assign coarse     = difference[7:4];
  assign remainder  = difference[3:0];

  // Slip the phase beyond the 8-bit range
  // The rings keep winding apart while the DAC is at its limit. The slip
  // keeps the part of the phase difference that the saturated code cannot
  // show, so the loop has nothing to unwind once the input is back in range.
  // It changes only on saturated samples.
  assign slip_target = phase_difference - 11'(difference);
  assign slip_next   = (slip_target >= 11'sd352) ? 10'(slip_target - 11'sd704)
                     : (slip_target < -11'sd352) ? 10'(slip_target + 11'sd704)
                     : 10'(slip_target);

  // Split the DAC drive, 15 elements always high
  assign high_p = 5'd7 - {coarse[3], coarse};
  assign high_n = 5'd8 + {coarse[3], coarse};

  // Recombine coarse code and remainder difference
  assign output_sum  = 10'(difference) - $signed({6'd0, last_remainder}) + 10'sd8;
  assign output_code = (output_sum > 10'sd255) ? 9'd255
                     : (output_sum < -10'sd256) ? 9'h100
                     : output_sum[8:0];

  // Update the DAC and the code on the falling clock edge
  always_ff @(negedge clk or negedge update_rst_n)
    if (!update_rst_n) begin
      sel_p          <= 15'h007f;
      sel_n          <= 15'h00ff;
      code           <= '0;
      ovr            <= 1'b0;
      last_remainder <= '0;
      slip           <= '0;
    end else begin
      for (int i = 0; i < 15; i++) begin
        sel_p[i] <= (5'(i) < high_p);
        sel_n[i] <= (5'(i) < high_n);
      end
      code           <= output_code;
      ovr            <= saturated;
      last_remainder <= remainder;
      slip           <= slip_next;
    end
endmodule
