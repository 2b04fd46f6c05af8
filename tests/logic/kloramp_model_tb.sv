// ---------------------------------------------------------------------------
// kloramp_model_tb.sv
// Vector-driven testbench of the control logic
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module kloramp_model_tb;

  localparam real PERIOD       = 10.0;
  localparam int  SIGNALS      = 7;
  localparam int  HELD         = -1;
  localparam int  RAMPS        = 3;
  localparam int  MAX_SEGMENTS = 256;
  localparam int  MAX_INPUTS   = 64;
  localparam int  MAX_TOGGLES  = 64;

  // Input numbers of the vector file
  localparam int  START        = 0;
  localparam int  TEST_MODE    = 1;
  localparam int  RST_N        = 2;

  logic       clk       = 1'b0;
  logic       rst_n     = 1'b0;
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
  // Vector file
  // ===========================================================================

  int    file;
  string word;

  task automatic expect_word(input string wanted);
    if ($fscanf(file, " %s", word) != 1 || word != wanted)
      $fatal(1, "vector file: '%s' where '%s' belongs", word, wanted);
  endtask

  task automatic read_int(output int value, input string what);
    if ($fscanf(file, " %d", value) != 1)
      $fatal(1, "vector file: no %s", what);
  endtask

  task automatic read_range(output int value, input int low, input int high, input string what);
    read_int(value, what);
    if (value < low || value > high)
      $fatal(1, "vector file: %s %0d outside %0d to %0d", what, value, low, high);
  endtask

  // One conversion
  int gap;
  int mode;
  int length;
  int segments;
  int inputs;
  int toggles;

  int segment_first  [MAX_SEGMENTS];
  int segment_last   [MAX_SEGMENTS];
  int segment_value  [MAX_SEGMENTS][SIGNALS];
  bit segment_failed [MAX_SEGMENTS][SIGNALS];

  int input_count  [MAX_INPUTS];
  int input_signal [MAX_INPUTS];
  int input_level  [MAX_INPUTS];

  int toggle_reference [MAX_TOGGLES];
  int toggle_ps        [MAX_TOGGLES];
  int toggle_level     [MAX_TOGGLES];

  task automatic read_conversion();
    int value;
    expect_word("conversion");
    read_range(gap, 0, 1000, "gap");
    read_range(mode, 0, 1, "mode");
    read_range(length, 1, 100000, "length");
    read_range(segments, 1, MAX_SEGMENTS, "segment total");
    read_range(inputs, 0, MAX_INPUTS, "input total");
    read_range(toggles, 0, MAX_TOGGLES, "comparator edge total");

    for (int s = 0; s < segments; s++) begin
      expect_word("expect");
      read_int(value, "first count");
      segment_first[s] = value;
      read_int(value, "last count");
      segment_last[s] = value;
      for (int signal = 0; signal < SIGNALS; signal++) begin
        read_range(value, HELD, 1023, "expected level");
        segment_value[s][signal]  = value;
        segment_failed[s][signal] = 1'b0;
      end
    end

    for (int i = 0; i < inputs; i++) begin
      expect_word("input");
      read_int(value, "input count");
      input_count[i] = value;
      read_range(value, START, RST_N, "input signal");
      input_signal[i] = value;
      read_range(value, 0, 1, "input level");
      input_level[i] = value;
    end

    for (int i = 0; i < toggles; i++) begin
      expect_word("comp");
      read_range(value, 0, 2 * RAMPS - 1, "comparator reference");
      toggle_reference[i] = value;
      read_range(value, 1, 100000000, "comparator time");
      toggle_ps[i] = value;
      read_range(value, 0, 1, "comparator level");
      toggle_level[i] = value;
    end
  endtask

  // ===========================================================================
  // Comparator
  // ===========================================================================

  // Each comparator edge is timed from an int_rst edge of the conversion:
  // references 0 to 2 are the falling edges of PRE, PRAMP and DRAMP, and 3
  // to 5 the rising edges that end them. The edges of each reference come
  // in time order.
  int falls;
  int rises;
  int generation = 0;
  int fall_reference;
  int rise_reference;

  task automatic play(input int reference, input int launched);
    int elapsed;
    elapsed = 0;
    for (int i = 0; i < toggles && generation == launched; i++)
      if (toggle_reference[i] == reference) begin
        #((toggle_ps[i] - elapsed) / 1000.0);
        elapsed = toggle_ps[i];
        if (generation == launched) comp = toggle_level[i] != 0;
      end
  endtask

  always @(negedge int_rst)
    if (rst_n === 1'b1) begin
      fall_reference = falls;
      falls++;
      fork play(fall_reference, generation); join_none
    end

  always @(posedge int_rst)
    if (rst_n === 1'b1) begin
      rise_reference = RAMPS + rises;
      rises++;
      fork play(rise_reference, generation); join_none
    end

  // A reset returns the ramp, so the comparator edges still to come are
  // cancelled and comp falls.
  always @(negedge rst_n) begin
    generation++;
    comp = 1'b0;
  end

  // ===========================================================================
  // Checks
  // ===========================================================================

  int         case_index;
  int         checks;
  int         failures;
  int         segment;
  logic [9:0] held_code;

  function automatic string signal_name(input int signal);
    case (signal)
      0:       return "int_rst";
      1:       return "az";
      2:       return "sel_col";
      3:       return "sel_tst";
      4:       return "test_en";
      5:       return "code_valid";
      default: return "code";
    endcase
  endfunction

  function automatic logic [9:0] observed(input int signal);
    case (signal)
      0:       return {9'd0, int_rst};
      1:       return {9'd0, az};
      2:       return {9'd0, sel_col};
      3:       return {9'd0, sel_tst};
      4:       return {9'd0, test_en};
      5:       return {9'd0, code_valid};
      default: return code;
    endcase
  endfunction

  task automatic check_count(input int count);
    logic [9:0] got;
    logic [9:0] wanted;
    int         value;
    while (segment < segments && count > segment_last[segment]) segment++;
    if (segment == segments || count < segment_first[segment])
      $fatal(1, "vector file: case %0d has no expectation for count %0d", case_index, count);

    for (int signal = 0; signal < SIGNALS; signal++) begin
      got   = observed(signal);
      value = segment_value[segment][signal];
      wanted = (value == HELD) ? held_code : value[9:0];
      if (got !== wanted && !segment_failed[segment][signal]) begin
        segment_failed[segment][signal] = 1'b1;
        $display("miss %0d count %0d %s %0d expected %0d", case_index, count,
                 signal_name(signal), got, wanted);
      end
    end
  endtask

  task automatic apply_inputs(input int count);
    for (int i = 0; i < inputs; i++)
      if (input_count[i] == count)
        case (input_signal[i])
          START:     start     = input_level[i] != 0;
          TEST_MODE: test_mode = input_level[i] != 0;
          default:   rst_n     = input_level[i] != 0;
        endcase
  endtask

  // ===========================================================================
  // Conversion
  // ===========================================================================

  // Count c is the clock period that begins c periods after the edge that
  // samples start. Each count is checked at its falling clock edge, and the
  // inputs of that count change right after the check.
  task automatic run_conversion();
    held_code = code;
    segment   = 0;

    for (int count = -gap; count < 0; count++) begin
      @(negedge clk);
      check_count(count);
      apply_inputs(count);
    end

    // Start pulse
    generation++;
    falls     = 0;
    rises     = 0;
    start     = 1'b1;
    test_mode = mode != 0;

    for (int count = 0; count < length; count++) begin
      @(negedge clk);
      if (count == 0) start = 1'b0;
      check_count(count);
      apply_inputs(count);
    end

    for (int s = 0; s < segments; s++)
      for (int signal = 0; signal < SIGNALS; signal++) begin
        checks++;
        if (segment_failed[s][signal]) failures++;
      end
  endtask

  // ===========================================================================
  // Cases
  // ===========================================================================

  initial begin
    string path;
    int    cases;
    int    index;
    int    conversions;

    if (!$value$plusargs("vectors=%s", path))
      $fatal(1, "no vector file given (+vectors=FILE)");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot open %s", path);
    expect_word("cases");
    read_range(cases, 1, 100000, "case total");

    // Power-up reset
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    repeat (4) @(negedge clk);

    for (int k = 0; k < cases; k++) begin
      expect_word("case");
      read_range(index, k, k, "case number");
      read_range(conversions, 1, 100, "conversion total");
      if ($fscanf(file, " %s", word) != 1)
        $fatal(1, "vector file: case %0d has no name", k);

      case_index = k;
      checks     = 0;
      failures   = 0;
      for (int j = 0; j < conversions; j++) begin
        read_conversion();
        run_conversion();
      end
      $display("result %0d %0d %0d", case_index, checks, failures);
    end

    $display("done %0d", cases);
    $finish;
  end

endmodule
