// Testbench that runs the model on a DC level or a sine
`timescale 1ns/1fs

module model_tb;
  real    period = 500e-9;
  real    clock_start = 1.5e-6;
  real    reset_release = 2.1e-6;
  real    level = 0.0;
  real    amplitude = 0.0;
  real    tone_hz = 0.0;
  real    updates = 4.0;
  integer settle = 16;
  integer record = 32;
  string  trace_path = "model_trace.txt";

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  wire  [8:0]  code;
  wire         ovr;
  wire  [14:0] sel_p;
  wire  [14:0] sel_n;

  integer trace;
  integer taps_p = 0;
  integer taps_n = 0;
  integer released = 0;
  bit     clock_seen = 0;

  huivcoadc_model dut (
    .clk  (clk),
    .rst_n(rst_n),
    .code (code),
    .ovr  (ovr),
    .sel_p(sel_p),
    .sel_n(sel_n)
  );

  // Read the stimulus and the record length
  initial begin
    void'($value$plusargs("period=%f", period));
    void'($value$plusargs("clock_start=%f", clock_start));
    void'($value$plusargs("reset_release=%f", reset_release));
    void'($value$plusargs("level=%f", level));
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("tone_hz=%f", tone_hz));
    void'($value$plusargs("updates=%f", updates));
    void'($value$plusargs("settle=%d", settle));
    void'($value$plusargs("record=%d", record));
    void'($value$plusargs("trace=%s", trace_path));
    trace = $fopen(trace_path, "w");
    if (trace == 0)
      $fatal(1, "model_tb: cannot write %s", trace_path);
    $display("model_tb: level %g V, amplitude %g V at %g Hz, %0d settling and %0d recorded samples",
             level, amplitude, tone_hz, settle, record);
    dut.vin = level;
  end

  // Clock from clock_start, rising at T/2 after it
  initial begin
    #(clock_start * 1.0e9 + period * 0.5e9);
    forever begin
      clk = 1'b1;
      #(period * 0.5e9);
      clk = 1'b0;
      #(period * 0.5e9);
    end
  end

  // Release reset between clock edges
  initial begin
    #(reset_release * 1.0e9);
    rst_n = 1'b1;
  end

  // Sine input, updated several times a sample at the middle of each interval
  initial begin
    real t;
    #0;
    if (amplitude != 0.0)
      forever begin
        t = $realtime * 1.0e-9 + period / updates / 2.0;
        dut.vin = level + amplitude * $sin(2.0 * 3.14159265358979323846 * tone_hz * t);
        #(period * 1.0e9 / updates);
      end
  end

  // Trace a line at every falling clock edge, as the co-simulation does
  always @(posedge dut.tap_p) taps_p = taps_p + 1;
  always @(posedge dut.tap_n) taps_n = taps_n + 1;
  always @(posedge clk) clock_seen <= 1'b1;

  always @(negedge clk) begin
    if (clock_seen) begin
      $fdisplay(trace, "%0d %0d %0d %0d %0d", rst_n, $signed(code), ovr, taps_p, taps_n);
      if (rst_n === 1'b1)
        released++;
      if (released >= settle + record) begin
        $fclose(trace);
        $display("model_tb: %0d samples after reset written to %s", released, trace_path);
        $finish;
      end
    end
  end
endmodule
