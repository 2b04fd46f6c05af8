// ---------------------------------------------------------------------------
// kloramp_row2.v
// Co-simulation top, row of 2 columns
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module kloramp_row2 (
  input  wire [5:0]  in_vec,
  output wire [25:0] out_vec
);

  kloramp_row #(.COLUMNS(2)) row (.in_vec(in_vec), .out_vec(out_vec));

endmodule
