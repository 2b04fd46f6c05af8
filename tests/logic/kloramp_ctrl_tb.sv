// ---------------------------------------------------------------------------
// kloramp_ctrl_tb.sv
// Self-checking testbench with an ideal comparator
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module kloramp_ctrl_tb;

  localparam real PERIOD     = 10.0;
  localparam int  CONVERSION = 1816;
  localparam int  NO_TRIP    = 4000;

  logic       clk       = 1'b0;
  logic       rst_n     = 1'b1;
  logic       start     = 1'b0;
  logic       test_mode = 1'b0;
  logic       comp      = 1'b0;
  logic       int_rst;
  logic       az;
  logic       sel_col;
  logic       sel_tst;
  logic       test_en;
  logic [9:0] code;
  logic       code_valid;

  kloramp_ctrl dut (
    .clk,
    .rst_n,
    .start,
    .test_mode,
    .comp,
    .int_rst,
    .az,
    .sel_col,
    .sel_tst,
    .test_en,
    .code,
    .code_valid
  );

  always #(PERIOD / 2) clk = !clk;

  // ===========================================================================
  // Bookkeeping
  // ===========================================================================

  int passed = 0;
  int failed = 0;
  int errors = 0;

  task automatic expect_true(input bit condition, input string message);
    if (!condition) begin
      errors++;
      if (errors <= 8) $display("  error at %0t: %s", $realtime, message);
    end
  endtask

  task automatic finish_case(input string name);
    if (errors == 0) begin
      passed++;
      $display("pass  %s", name);
    end else begin
      failed++;
      $display("FAIL  %s (%0d errors)", name, errors);
    end
    errors = 0;
  endtask

  // Icarus returns 1 from $isunknown on a concatenation even when every bit
  // is known, so the reduction XOR is used instead.
  function automatic bit all_known(input logic [15:0] value);
    return (^value) !== 1'bx;
  endfunction

  function automatic int clip(input int value);
    int wrapped;
    wrapped = ((value % 2048) + 2048) % 2048;
    if (wrapped < 1024) return wrapped;
    if (wrapped < 1536) return 1023;
    return 0;
  endfunction

  // ===========================================================================
  // Ideal comparator
  // ===========================================================================

  // The comparator trips at a chosen count of each ramp, a fraction of a
  // period after the count begins, and falls when the ramp returns. It also
  // rises during auto-zero, which the counter must ignore. Chatter is placed
  // in the signal ramp only, because equal chatter in both ramps cancels.
  int  trip_count [2];
  real trip_fraction = 0.5;
  bit  chatter       = 1'b0;
  int  ramp_number   = 0;
  int  generation    = 0;

  task automatic run_ramp(input int ramp, input int this_generation);
    int count;
    count = (ramp == 0) ? 64 : trip_count[ramp - 1];
    if (ramp == 0) begin
      #((count + 0.5) * PERIOD);
      if (generation == this_generation) comp = 1'b1;
      return;
    end
    if (count >= NO_TRIP) return;
    #((count + trip_fraction) * PERIOD);
    if (generation != this_generation) return;
    comp = 1'b1;
    if (chatter && ramp == 2) begin
      #(2.3 * PERIOD);
      if (generation == this_generation) comp = 1'b0;
      #(1.6 * PERIOD);
      if (generation == this_generation) comp = 1'b1;
    end
  endtask

  always @(negedge int_rst) begin : ramp_start
    int ramp;
    int this_generation;
    ramp            = ramp_number;
    this_generation = generation;
    ramp_number++;
    if (ramp <= 2) fork run_ramp(ramp, this_generation); join_none
  end

  always @(posedge int_rst or negedge rst_n) begin
    generation++;
    comp = 1'b0;
  end

  // ===========================================================================
  // Output monitors
  // ===========================================================================

  logic outputs_checked = 1'b0;

  always @(negedge clk)
    if (outputs_checked) begin
      expect_true(all_known({int_rst, az, sel_col, sel_tst, test_en, code, code_valid}),
                  "unknown output");
      expect_true(!(sel_col && sel_tst), "sel_col and sel_tst both closed");
    end

  // ===========================================================================
  // Conversion
  // ===========================================================================

  // One conversion, checking every output in every count against the
  // schedule. Count c is the clock period that begins c periods after the
  // edge at which start is sampled high.
  task automatic convert(input int reset_trip, input int signal_trip, input bit test,
                         input int test_mode_drop);
    int         expected_code;
    bit         previous_valid;
    logic [9:0] held_code;

    expected_code = clip((signal_trip < 1280 ? signal_trip : 1280) -
                         (reset_trip < 256 ? reset_trip : 256));
    trip_count[0]  = reset_trip;
    trip_count[1]  = signal_trip;
    ramp_number    = 0;
    held_code      = code;
    previous_valid = code_valid;

    @(negedge clk);
    start     = 1'b1;
    test_mode = test;
    @(posedge clk);
    @(negedge clk);
    start = 1'b0;

    for (int c = 0; c < CONVERSION + 4; c++) begin
      if (c > 0) @(negedge clk);
      if (c == test_mode_drop) test_mode = 1'b0;

      expect_true(int_rst === !((c >= 32 && c < 160) || (c >= 200 && c < 456) ||
                                (c >= 496 && c < 1776)),
                  $sformatf("int_rst in count %0d", c));
      expect_true(az === (c < 160), $sformatf("az in count %0d", c));
      expect_true(sel_col === !(test && c >= 456 && c < 1817),
                  $sformatf("sel_col in count %0d", c));
      expect_true(sel_tst === (test && c >= 457 && c < 1816),
                  $sformatf("sel_tst in count %0d", c));
      if (c > 0)
        expect_true(test_en === (c <= test_mode_drop ? test : 1'b0),
                    $sformatf("test_en in count %0d", c));

      if (c == 0) begin
        expect_true(code_valid === previous_valid, "code_valid changed in count 0");
      end else if (c < CONVERSION) begin
        expect_true(code_valid === 1'b0, $sformatf("code_valid in count %0d", c));
        expect_true(code === held_code, $sformatf("code changed in count %0d", c));
      end else begin
        expect_true(code_valid === 1'b1, $sformatf("code_valid in count %0d", c));
        expect_true(code === expected_code[9:0],
                    $sformatf("code %0d, expected %0d", code, expected_code));
      end
    end
  endtask

  task automatic conversion_case(input string name, input int reset_trip, input int signal_trip,
                                 input real fraction = 0.5, input bit with_chatter = 1'b0,
                                 input bit test = 1'b0, input int test_mode_drop = 100000);
    trip_fraction = fraction;
    chatter       = with_chatter;
    convert(reset_trip, signal_trip, test, test_mode_drop);
    finish_case(name);
  endtask

  // ===========================================================================
  // Reset checks
  // ===========================================================================

  task automatic expect_safe(input string when);
    expect_true(all_known({int_rst, az, sel_col, sel_tst, test_en, code, code_valid}),
                {"unknown output ", when});
    expect_true(int_rst === 1'b1 && az === 1'b0 && sel_col === 1'b0 && sel_tst === 1'b0 &&
                test_en === 1'b0 && code === 10'd0 && code_valid === 1'b0,
                {"outputs not at reset levels ", when});
  endtask

  task automatic expect_idle(input string when);
    expect_true(int_rst === 1'b1 && az === 1'b0 && sel_col === 1'b1 && sel_tst === 1'b0,
                {"outputs not idle ", when});
  endtask

  // Reset asserted between clock edges inside a conversion
  task automatic reset_inside(input string name, input int count, input bit test);
    trip_count[0] = 120;
    trip_count[1] = 600;
    ramp_number   = 0;
    @(negedge clk);
    start     = 1'b1;
    test_mode = test;
    @(negedge clk);
    start = 1'b0;
    repeat (count - 1) @(negedge clk);

    #(0.2 * PERIOD);
    rst_n = 1'b0;
    #(0.1 * PERIOD);
    expect_safe("just after reset");
    repeat (3) @(negedge clk);
    expect_safe("during reset");
    rst_n = 1'b1;
    repeat (4) @(negedge clk);
    expect_idle("after reset");
    expect_true(code_valid === 1'b0 && code === 10'd0, "result not cleared by reset");
    test_mode = 1'b0;
    repeat (2) @(negedge clk);
    finish_case(name);
  endtask

  // ===========================================================================
  // Cases
  // ===========================================================================

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // Power-up reset
    #(0.1 * PERIOD);
    rst_n = 1'b0;
    #(0.1 * PERIOD);
    expect_true(all_known({int_rst, az, sel_col, sel_tst, test_en, code, code_valid}),
                "unknown output before the first clock edge");
    @(negedge clk);
    expect_safe("after the first clock edge");
    outputs_checked = 1'b1;
    repeat (3) @(negedge clk);
    expect_safe("while reset is held");
    rst_n = 1'b1;
    repeat (4) @(negedge clk);
    expect_idle("after power-up reset");
    expect_true(code_valid === 1'b0, "code_valid set after reset");
    repeat (20) @(negedge clk);
    expect_idle("while idle");
    finish_case("power-up reset, no unknown output");

    // Normal conversions
    conversion_case("mid-scale 128 to 640",                   128, 640);
    conversion_case("code 1",                                 128, 129);
    conversion_case("code 0",                                 128, 128);
    conversion_case("code 1023",                              128, 1151);
    conversion_case("trip late in the count",                 100, 700, 0.98);
    conversion_case("trip early in the count",                100, 700, 0.02);
    conversion_case("chattering comparator",                  90,  900, 0.5, 1'b1);

    // Last counts of each ramp
    conversion_case("reset trip in last PRAMP count",         255, 955);
    conversion_case("reset trip in last but one PRAMP count", 254, 954);
    conversion_case("reset trip in last PRAMP count, 1023",   255, 1278);
    conversion_case("no reset trip, signal in last count",    NO_TRIP, 1279);
    conversion_case("no reset trip, signal in last but one",  NO_TRIP, 1278);
    conversion_case("reset trip in first PRAMP count",        0,   500);

    // Clip at both ends
    conversion_case("over-range 1024",                        200, 1224);
    conversion_case("over-range, no signal trip",             0,   NO_TRIP);
    conversion_case("over-range, no trips",                   NO_TRIP, NO_TRIP);
    conversion_case("under-range -1",                         129, 128);
    conversion_case("under-range -256",                       NO_TRIP, 0);

    // Test mode
    conversion_case("test mode, break-before-make",           128, 814, 0.5, 1'b0, 1'b1);
    conversion_case("test mode dropped inside conversion",    128, 814, 0.5, 1'b0, 1'b1, 900);
    conversion_case("normal after test mode",                 128, 400);

    // Start inside a conversion is ignored
    fork
      conversion_case("start ignored inside conversion",      120, 520);
      begin
        repeat (700) @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
      end
    join

    // Reset inside a conversion
    reset_inside("reset inside PRAMP",                        300, 1'b0);
    reset_inside("reset inside DRAMP in test mode",           900, 1'b1);
    conversion_case("conversion after reset",                 128, 777);

    if (failed == 0) begin
      $display("%0d passed, %0d failed", passed, failed);
      $finish(0);
    end else begin
      $fatal(1, "%0d passed, %0d failed", passed, failed);
    end
  end

endmodule
