// ---------------------------------------------------------------------------
// kloramp_row1.v
// Co-simulation top, one column
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module kloramp_row1 (
  input  wire [4:0]  in_vec,
  output wire [15:0] out_vec
);

  kloramp_row #(.COLUMNS(1)) row (.in_vec(in_vec), .out_vec(out_vec));

endmodule
