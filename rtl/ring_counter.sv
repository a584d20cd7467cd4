// Ring cycle counter
`timescale 1ns/1ps

module ring_counter (
  input  logic       tap,
  input  logic       rst_n,
  output logic [4:0] count_rise,
  output logic [4:0] count_fall,
  output logic       running,
  output logic       idle
);
  logic [1:0] start;
  logic       rise_rst_n;
  logic       fall_rst_n;
  logic [4:0] count;
  logic       fell;

  function automatic logic [4:0] gray_next(input logic [4:0] gray);
    logic [4:0] binary;
    binary[4] = gray[4];
    for (int i = 3; i >= 0; i--)
      binary[i] = binary[i+1] ^ gray[i];
    binary = binary + 5'd1;
    return binary ^ (binary >> 1);
  endfunction

  // Release the rising tap domain on the second rising edge
  // The synchroniser reads 00, 01 and 11, the Gray counts 0, 1 and 2, and
  // stands in for the counter until the counter takes over at 2, so a ring
  // that restarts long after the release loses no edge. The first stage can
  // only go metastable on an edge at the release, and like any counter bit
  // it is read half a cycle later at the earliest. It also releases the
  // falling copy.
  always_ff @(posedge tap or negedge rst_n)
    if (!rst_n)
      start <= '0;
    else
      start <= {start[0], 1'b1};

  assign rise_rst_n = start[1];
  assign fall_rst_n = start[0];

  // Count rising tap edges in Gray code from 2
  always_ff @(posedge tap or negedge rise_rst_n)
    if (!rise_rst_n)
      count <= 5'b00011;
    else
      count <= gray_next(count);

  assign count_rise = rise_rst_n ? count : {3'b000, start};

  // Copy the count on the falling tap edge
  always_ff @(negedge tap or negedge fall_rst_n)
    if (!fall_rst_n)
      count_fall <= '0;
    else
      count_fall <= count_rise;

  // Note the first falling edge after the release
  always_ff @(negedge tap or negedge rst_n)
    if (!rst_n)
      fell <= 1'b0;
    else
      fell <= 1'b1;

  assign idle = !start[0] && !fell;

  // Flag the counter as running half a cycle after the release
  always_ff @(negedge tap or negedge rise_rst_n)
    if (!rise_rst_n)
      running <= 1'b0;
    else
      running <= 1'b1;
endmodule
