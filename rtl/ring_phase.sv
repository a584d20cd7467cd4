// Ring phase from counters and sampled state
`timescale 1ns/1ps

module ring_phase (
  input  logic [4:0] state,
  input  logic [4:0] gray_rise,
  input  logic [4:0] gray_fall,
  input  logic       held_high,
  output logic [9:0] theta
);
  // Pivot window for a tap edge at state 1 (0 to 2 tolerated)
  localparam logic [4:0] RISE_FIRST = 5'd7;
  localparam logic [4:0] RISE_LAST  = 5'd17;

  function automatic logic [4:0] gray_to_binary(input logic [4:0] gray);
    logic [4:0] binary;
    binary[4] = gray[4];
    for (int i = 3; i >= 0; i--)
      binary[i] = binary[i+1] ^ gray[i];
    return binary;
  endfunction

  logic [4:0] count_rise;
  logic [4:0] count_fall;
  logic [4:0] count;
  logic       use_rise;

  assign count_rise = gray_to_binary(gray_rise);
  assign count_fall = gray_to_binary(gray_fall);

  // Pick the counter that changed a quarter to three quarters of a cycle ago
  // The falling register still holds the previous cycle in states 0 to 6,
  // so it is advanced by one there, unless the ring stopped with its tap high
  // before any edge was counted.
  assign use_rise = (state >= RISE_FIRST && state <= RISE_LAST);
  assign count = use_rise ? count_rise
               : (state > RISE_LAST || held_high) ? count_fall
               : count_fall + 5'd1;

  assign theta = 10'(count * 10'd22) + {5'd0, state};
endmodule
