// ---------------------------------------------------------------------------
// kloramp_ctrl.sv
// Control logic of one ADC column
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module kloramp_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       test_mode,
  input  logic       comp,
  output logic       int_rst,
  output logic       az,
  output logic       sel_col,
  output logic       sel_tst,
  output logic       test_en,
  output logic [9:0] code,
  output logic       code_valid
);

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

  kloramp_column column (
    .clk,
    .reset_n,
    .count_clear,
    .ramp_down,
    .ramp_up,
    .latch,
    .comp,
    .code,
    .code_valid
  );

endmodule
