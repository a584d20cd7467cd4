// Testbench that holds the model in reset and steps its input
`timescale 1ns/1fs

module model_kvco_tb;
  real    hold = 1.0e-6;
  integer levels = 0;
  string  edges_path = "model_edges.txt";
  real    level_value;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  wire  [8:0]  code;
  wire         ovr;
  wire  [14:0] sel_p;
  wire  [14:0] sel_n;
  integer      edges;

  huivcoadc_model dut (
    .clk  (clk),
    .rst_n(rst_n),
    .code (code),
    .ovr  (ovr),
    .sel_p(sel_p),
    .sel_n(sel_n)
  );

  // Clock for the reset synchronisers, 2 MHz
  always #250 clk = ~clk;

  // Record every rising tap edge
  always @(posedge dut.tap_p) $fdisplay(edges, "edge p %.6e", $realtime * 1.0e-9);
  always @(posedge dut.tap_n) $fdisplay(edges, "edge n %.6e", $realtime * 1.0e-9);

  // Step through the levels, printing the settled control voltage of each
  initial begin
    string name;
    void'($value$plusargs("hold=%f", hold));
    void'($value$plusargs("edges=%s", edges_path));
    if (!$value$plusargs("levels=%d", levels) || levels < 1)
      $fatal(1, "model_kvco_tb: no +levels=N given");
    edges = $fopen(edges_path, "w");
    if (edges == 0)
      $fatal(1, "model_kvco_tb: cannot write %s", edges_path);
    for (int k = 0; k < levels; k++) begin
      name = $sformatf("level%0d=%%f", k);
      if (!$value$plusargs(name, level_value))
        $fatal(1, "model_kvco_tb: no +level%0d given", k);
      dut.vin = level_value;
      #(hold * 1.0e9);
      $fdisplay(edges, "control %0d %.9e", k, dut.ctrl_lag);
    end
    $fclose(edges);
    $finish;
  end
endmodule
