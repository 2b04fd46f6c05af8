// ---------------------------------------------------------------------------
// kloramp_row5.v
// Co-simulation top, row of 5 columns
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

// The d_cosim shim tests output bits with a 32-bit int mask, so a port wider
// than 32 bits reads back scrambled. out_vec leaves in two halves of equal
// width, which Verilator lists in declaration order, and the instance still
// sees one vector of 56 bits.
module kloramp_row5 (
  input  wire [8:0]  in_vec,
  output wire [27:0] out_vec_high,
  output wire [27:0] out_vec_low
);

  kloramp_row #(.COLUMNS(5)) row (.in_vec(in_vec), .out_vec({out_vec_high, out_vec_low}));

endmodule
