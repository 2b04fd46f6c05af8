// ---------------------------------------------------------------------------
// kloramp_row.sv
// Row of columns on one sequencer for co-simulation
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module kloramp_row #(
  parameter int COLUMNS = 1
) (
  input  logic [COLUMNS+3:0]    in_vec,
  output logic [10*COLUMNS+5:0] out_vec
);

  logic               clk;
  logic               rst_n;
  logic               start;
  logic               test_mode;
  logic [COLUMNS-1:0] comp;
  logic               int_rst;
  logic               az;
  logic               sel_col;
  logic               sel_tst;
  logic               test_en;
  logic [COLUMNS-1:0] code_valid;
  logic [9:0]         code [COLUMNS];

  assign {clk, rst_n, start, test_mode, comp} = in_vec;

  // One column is the IP itself
  if (COLUMNS == 1) begin : single
    kloramp_ctrl ctrl (
      .clk,
      .rst_n,
      .start,
      .test_mode,
      .comp       (comp[0]),
      .int_rst,
      .az,
      .sel_col,
      .sel_tst,
      .test_en,
      .code       (code[0]),
      .code_valid (code_valid[0])
    );
  end else begin : row
    logic reset_n;
    logic count_clear;
    logic ramp_down;
    logic ramp_up;
    logic latch;

    kloramp_seq sequencer (
      .clk,
      .rst_n,
      .start,
      .test_mode,
      .int_rst,
      .az,
      .sel_col,
      .sel_tst,
      .test_en,
      .reset_n,
      .count_clear,
      .ramp_down,
      .ramp_up,
      .latch
    );

    for (genvar i = 0; i < COLUMNS; i++) begin : columns
      kloramp_column column (
        .clk,
        .reset_n,
        .count_clear,
        .ramp_down,
        .ramp_up,
        .latch,
        .comp       (comp[i]),
        .code       (code[i]),
        .code_valid (code_valid[i])
      );
    end
  end

  // Output vector, highest column first
  always_comb begin
    out_vec[10*COLUMNS+5:10*COLUMNS] = {int_rst, az, sel_col, sel_tst, test_en, &code_valid};
    for (int i = 0; i < COLUMNS; i++)
      out_vec[10*i +: 10] = code[i];
  end

endmodule
