// ---------------------------------------------------------------------------
// kloramp_ctrl_tb.sv
// Self-checking testbench with an ideal comparator
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module kloramp_ctrl_tb;

  localparam real PERIOD     = 10.0;
  localparam int  CONVERSION = 1816;
  localparam int  NO_TRIP    = 4000;
  localparam int  IDLE       = 16;
  localparam int  NEVER      = 100000;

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

  // A test_en edge inside a ramp shares the charge of test_out with the bus.
  // The ideal comparator then trips DISTURBANCE counts late, so a test_en
  // edge in the wrong place shows up in the code.
  localparam int DISTURBANCE = 6;
  int disturbed_generation = -1;

  always @(test_en)
    if (int_rst === 1'b0) disturbed_generation = generation;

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
    if (disturbed_generation == this_generation) begin
      #(DISTURBANCE * PERIOD);
      if (generation != this_generation) return;
    end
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

  // test_en may change only as RST0 begins, where az rises, or under reset
  logic previous_test_en;
  logic previous_az;
  bit   reset_seen = 1'b0;

  always @(negedge rst_n) reset_seen = 1'b1;

  always @(negedge clk) begin
    if (outputs_checked && !reset_seen)
      expect_true(test_en === previous_test_en || (az === 1'b1 && previous_az === 1'b0),
                  "test_en changed outside the start of RST0");
    previous_test_en = test_en;
    previous_az      = az;
    reset_seen       = !rst_n;
  end

  // ===========================================================================
  // Conversion
  // ===========================================================================

  // One conversion, checking every output in every count against the
  // schedule. Count c is the clock period that begins c periods after the
  // edge at which start is sampled high. test_mode is inverted in count
  // flip and restored in count restore, and the conversion keeps the test
  // state it started with.
  task automatic convert(input int reset_trip, input int signal_trip, input bit test,
                         input int flip, input int restore);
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

    for (int c = 0; c < CONVERSION + IDLE; c++) begin
      if (c > 0) @(negedge clk);
      if (c == flip)    test_mode = !test;
      if (c == restore) test_mode = test;

      expect_true(int_rst === !((c >= 32 && c < 160) || (c >= 200 && c < 456) ||
                                (c >= 496 && c < 1776)),
                  $sformatf("int_rst in count %0d", c));
      expect_true(az === (c < 158), $sformatf("az in count %0d", c));
      expect_true(sel_col === !(test && c >= 456 && c < 1817),
                  $sformatf("sel_col in count %0d", c));
      expect_true(sel_tst === (test && c >= 457 && c < 1816),
                  $sformatf("sel_tst in count %0d", c));
      expect_true(test_en === test, $sformatf("test_en in count %0d", c));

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
                                 input bit test = 1'b0, input int flip = NEVER,
                                 input int restore = NEVER);
    trip_fraction = fraction;
    chatter       = with_chatter;
    convert(reset_trip, signal_trip, test, flip, restore);
    finish_case(name);
  endtask

  // ===========================================================================
  // test_mode changes inside a conversion
  // ===========================================================================

  localparam int MODE_RESET_TRIP  = 128;
  localparam int MODE_SIGNAL_TRIP = 600;

  localparam int PHASES = 8;

  // First count and name of each phase
  function automatic int phase_first(input int phase);
    case (phase)
      0:       return 0;
      1:       return 32;
      2:       return 160;
      3:       return 200;
      4:       return 456;
      5:       return 496;
      6:       return 1776;
      default: return CONVERSION;
    endcase
  endfunction

  function automatic string phase_name(input int phase);
    case (phase)
      0:       return "RST0";
      1:       return "PRE";
      2:       return "RET0";
      3:       return "PRAMP";
      4:       return "RET1";
      5:       return "DRAMP";
      6:       return "RET2";
      default: return "idle";
    endcase
  endfunction

  logic [9:0] reference_code [2];

  // Icarus pads a string chosen by ?: to the longer width, so names go
  // through a function.
  function automatic string mode_name(input bit test);
    if (test) return "test";
    return "normal";
  endfunction

  // Code of an undisturbed conversion in each mode
  task automatic mode_reference(input bit test);
    trip_fraction = 0.5;
    chatter       = 1'b0;
    convert(MODE_RESET_TRIP, MODE_SIGNAL_TRIP, test, NEVER, NEVER);
    reference_code[test] = code;
    finish_case({mode_name(test), " conversion without a test_mode change"});
  endtask

  // Same conversion with test_mode inverted in count flip and restored in
  // count restore
  task automatic mode_change_case(input bit test, input int flip, input int restore,
                                  input string where);
    trip_fraction = 0.5;
    chatter       = 1'b0;
    convert(MODE_RESET_TRIP, MODE_SIGNAL_TRIP, test, flip, restore);
    // printed past the error limit too
    if (code !== reference_code[test]) begin
      errors++;
      $display("  code %0d, %0d without the change", code, reference_code[test]);
    end
    finish_case({mode_name(test), " conversion, test_mode ", test ? "dropped " : "raised ",
                 where});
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
    conversion_case("normal after test mode dropped",         128, 400);

    // test_mode pulsed inside each phase, and changed there until idle
    for (int mode = 0; mode < 2; mode++) begin
      mode_reference(mode[0]);
      for (int phase = 0; phase < PHASES; phase++) begin
        mode_change_case(mode[0], phase_first(phase) + 4, phase_first(phase) + 12,
                         {"and restored inside ", phase_name(phase)});
        if (phase < PHASES - 1)
          mode_change_case(mode[0], phase_first(phase) + 4, CONVERSION + 8,
                           {"inside ", phase_name(phase), ", restored in idle"});
      end
    end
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
