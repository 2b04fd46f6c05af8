// ---------------------------------------------------------------------------
// kloramp_reset_tb.sv
// Reset test of the control logic
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module kloramp_reset_tb;

  localparam real PERIOD = 10.0;

  logic clk   = 1'b0;
  logic rst_n = 1'b0;

  always #(PERIOD / 2) clk = !clk;

  // One controller with every input at 0, one with every input at 1
  wire [15:0] outputs_low;
  wire [15:0] outputs_high;

  kloramp_ctrl inputs_low (
    .clk,
    .rst_n,
    .start      (1'b0),
    .test_mode  (1'b0),
    .comp       (1'b0),
    .int_rst    (outputs_low[15]),
    .az         (outputs_low[14]),
    .sel_col    (outputs_low[13]),
    .sel_tst    (outputs_low[12]),
    .test_en    (outputs_low[11]),
    .code       (outputs_low[10:1]),
    .code_valid (outputs_low[0])
  );

  kloramp_ctrl inputs_high (
    .clk,
    .rst_n,
    .start      (1'b1),
    .test_mode  (1'b1),
    .comp       (1'b1),
    .int_rst    (outputs_high[15]),
    .az         (outputs_high[14]),
    .sel_col    (outputs_high[13]),
    .sel_tst    (outputs_high[12]),
    .test_en    (outputs_high[11]),
    .code       (outputs_high[10:1]),
    .code_valid (outputs_high[0])
  );

  // Bit by bit, because $isunknown of a whole bus can misreport in Icarus
  function automatic int unknown_bits(input logic [15:0] value);
    int bits;
    bits = 0;
    for (int b = 0; b < 16; b++)
      if (value[b] !== 1'b0 && value[b] !== 1'b1) bits++;
    return bits;
  endfunction

  task automatic report(input string moment);
    $display("unknown 0 %s %0d", moment, unknown_bits(outputs_low));
    $display("unknown 1 %s %0d", moment, unknown_bits(outputs_high));
  endtask

  initial begin
    repeat (3) @(posedge clk);
    #(PERIOD / 4);
    report("reset");

    @(negedge clk);
    rst_n = 1'b1;
    repeat (4) @(posedge clk);
    #(PERIOD / 4);
    report("released");

    $display("done");
    $finish;
  end

endmodule
