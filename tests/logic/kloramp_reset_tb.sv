// ---------------------------------------------------------------------------
// kloramp_reset_tb.sv
// Reset test of the control logic
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module kloramp_reset_tb;

  localparam real PERIOD       = 10.0;
  localparam int  HELD_EDGES   = 4;
  localparam int  AFTER_EDGES  = 8;
  localparam int  RESET_TRIP   = 100;
  localparam int  SIGNAL_TRIP  = 600;

  // Outputs at reset: int_rst high, every other bit low
  localparam logic [15:0] RESET_VALUE = 16'h8000;

  logic clk      = 1'b0;
  logic rst_n    = 1'b1;
  logic run_clk  = 1'b0;
  logic run_rst_n = 1'b1;
  logic run_start = 1'b0;
  logic run_comp  = 1'b0;
  logic clock_on  = 1'b1;

  always #(PERIOD / 2) clk = !clk;
  always @(clk) if (clock_on) run_clk = clk;

  // One controller with every input at 0, one with every input at 1
  wire [15:0] outputs_low;
  wire [15:0] outputs_high;
  wire [15:0] outputs_run;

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

  // A third controller converts in test mode and is reset with its clock stopped
  kloramp_ctrl running (
    .clk        (run_clk),
    .rst_n      (run_rst_n),
    .start      (run_start),
    .test_mode  (1'b1),
    .comp       (run_comp),
    .int_rst    (outputs_run[15]),
    .az         (outputs_run[14]),
    .sel_col    (outputs_run[13]),
    .sel_tst    (outputs_run[12]),
    .test_en    (outputs_run[11]),
    .code       (outputs_run[10:1]),
    .code_valid (outputs_run[0])
  );

  // Bit by bit, because $isunknown of a whole bus can misreport in Icarus
  function automatic int unknown_bits(input logic [15:0] value);
    int bits;
    bits = 0;
    for (int b = 0; b < 16; b++)
      if (value[b] !== 1'b0 && value[b] !== 1'b1) bits++;
    return bits;
  endfunction

  function automatic int wrong_bits(input logic [15:0] value);
    int bits;
    bits = 0;
    for (int b = 0; b < 16; b++)
      if (value[b] !== RESET_VALUE[b]) bits++;
    return bits;
  endfunction

  // Unknown bits at every falling edge of a span, both controllers
  task automatic check_edges(input string moment, input int edges);
    int low_bits;
    int high_bits;
    low_bits  = 0;
    high_bits = 0;
    repeat (edges) begin
      @(negedge clk);
      #(PERIOD / 10);
      low_bits  += unknown_bits(outputs_low);
      high_bits += unknown_bits(outputs_high);
    end
    $display("unknown 0 %s %0d %0d", moment, low_bits, edges);
    $display("unknown 1 %s %0d %0d", moment, high_bits, edges);
  endtask

  // Held reset, release on a falling edge, then the synchroniser's edges
  initial begin
    #1 rst_n = 1'b0;
    check_edges("reset", HELD_EDGES);
    rst_n = 1'b1;
    check_edges("released", AFTER_EDGES);
  end

  // One whole conversion, then a reset inside the next one with the clock stopped
  // The comparator trips a given count into a ramp and falls with int_rst
  task automatic trip_after(input int counts);
    @(negedge outputs_run[15]);
    repeat (counts) @(negedge clk);
    run_comp = 1'b1;
    @(posedge outputs_run[15]);
    run_comp = 1'b0;
  endtask

  task automatic start_conversion;
    @(negedge clk);
    run_start = 1'b1;
    @(negedge clk);
    run_start = 1'b0;
  endtask

  initial begin
    #1 run_rst_n = 1'b0;
    repeat (HELD_EDGES) @(negedge clk);
    run_rst_n = 1'b1;
    repeat (4) @(negedge clk);

    start_conversion();
    @(negedge outputs_run[15]);
    @(posedge outputs_run[15]);
    trip_after(RESET_TRIP);
    trip_after(SIGNAL_TRIP);
    @(posedge outputs_run[0]);

    start_conversion();
    @(negedge outputs_run[15]);
    @(negedge outputs_run[15]);
    repeat (RESET_TRIP / 2) @(negedge clk);
    $display("running unknown %0d wrong %0d", unknown_bits(outputs_run), wrong_bits(outputs_run));

    clock_on = 1'b0;
    #(3 * PERIOD);
    run_rst_n = 1'b0;
    #(3 * PERIOD);
    $display("stopped unknown %0d wrong %0d", unknown_bits(outputs_run), wrong_bits(outputs_run));

    $display("done");
    $finish;
  end

endmodule
