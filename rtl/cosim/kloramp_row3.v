// ---------------------------------------------------------------------------
// kloramp_row3.v
// Co-simulation top, row of 3 columns
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

// The d_cosim shim tests output bits with a 32-bit int mask, so a port wider
// than 32 bits reads back scrambled. out_vec leaves in two halves of equal
// width, which Verilator lists in declaration order, and the instance still
// sees one vector of 36 bits.
module kloramp_row3 (
  input  wire [6:0]  in_vec,
  output wire [17:0] out_vec_high,
  output wire [17:0] out_vec_low
);

  kloramp_row #(.COLUMNS(3)) row (.in_vec(in_vec), .out_vec({out_vec_high, out_vec_low}));

endmodule
