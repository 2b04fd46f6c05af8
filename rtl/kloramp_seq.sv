// ---------------------------------------------------------------------------
// kloramp_seq.sv
// Conversion sequencer shared by a row of columns
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module kloramp_seq (
  input  logic clk,
  input  logic rst_n,
  input  logic start,
  input  logic test_mode,

  // analog controls
  output logic int_rst,
  output logic az,
  output logic sel_col,
  output logic sel_tst,
  output logic test_en,

  // column controls
  output logic reset_n,
  output logic count_clear,
  output logic ramp_down,
  output logic ramp_up,
  output logic latch
);

  typedef enum logic [2:0] {
    IDLE  = 3'd0,
    RST0  = 3'd1,
    PRE   = 3'd2,
    RET0  = 3'd3,
    PRAMP = 3'd4,
    RET1  = 3'd5,
    DRAMP = 3'd6,
    RET2  = 3'd7
  } phase_t;

  // Phase lengths in clock periods
  localparam logic [10:0] RST0_COUNTS  = 11'd32;
  localparam logic [10:0] PRE_COUNTS   = 11'd128;
  localparam logic [10:0] RET_COUNTS   = 11'd40;
  localparam logic [10:0] PRAMP_COUNTS = 11'd256;
  localparam logic [10:0] DRAMP_COUNTS = 11'd1280;

  // az opens this many counts before the ramp returns at the end of PRE
  localparam logic [10:0] AZ_LEAD      = 11'd2;

  function automatic phase_t successor(phase_t phase);
    case (phase)
      RST0:    return PRE;
      PRE:     return RET0;
      RET0:    return PRAMP;
      PRAMP:   return RET1;
      RET1:    return DRAMP;
      DRAMP:   return RET2;
      default: return IDLE;
    endcase
  endfunction

  function automatic logic [10:0] last_count(phase_t phase);
    case (phase)
      RST0:             return RST0_COUNTS - 11'd1;
      PRE:              return PRE_COUNTS - 11'd1;
      RET0, RET1, RET2: return RET_COUNTS - 11'd1;
      PRAMP:            return PRAMP_COUNTS - 11'd1;
      DRAMP:            return DRAMP_COUNTS - 11'd1;
      default:          return 11'd0;
    endcase
  endfunction

  // Phases with the test bus on the column input
  function automatic logic test_bus_phase(phase_t phase);
    return phase == RET1 || phase == DRAMP || phase == RET2;
  endfunction

  phase_t      phase, phase_next;
  logic [10:0] remaining, remaining_next;
  logic        test_active;
  logic [1:0]  reset_sync;

  // Reset synchroniser
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // Next phase
  always_comb begin
    phase_next     = phase;
    remaining_next = remaining - 11'd1;

    if (phase == IDLE) begin
      remaining_next = 11'd0;
      if (start) begin
        phase_next     = RST0;
        remaining_next = last_count(RST0);
      end
    end else if (remaining == 11'd0) begin
      phase_next     = successor(phase);
      remaining_next = last_count(phase_next);
    end
  end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      phase       <= IDLE;
      remaining   <= 11'd0;
      test_active <= 1'b0;
    end else begin
      phase     <= phase_next;
      remaining <= remaining_next;
      if (phase == IDLE && start)
        test_active <= test_mode;
    end

  // Registered outputs
  // The switch controls are decoded from the next phase and registered, so
  // they never glitch when several phase bits change together.
  // In test mode sel_col opens one count before sel_tst closes, and sel_tst
  // opens one count before sel_col closes again.
  // az falls AZ_LEAD counts before int_rst rises, so auto-zero has opened at
  // the far column of a loaded row before the ramp turns.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      int_rst     <= 1'b1;
      az          <= 1'b0;
      sel_col     <= 1'b0;
      sel_tst     <= 1'b0;
      test_en     <= 1'b0;
      count_clear <= 1'b0;
      ramp_down   <= 1'b0;
      ramp_up     <= 1'b0;
      latch       <= 1'b0;
    end else begin
      int_rst     <= !(phase_next == PRE || phase_next == PRAMP || phase_next == DRAMP);
      az          <= phase_next == RST0 || (phase_next == PRE && remaining_next >= AZ_LEAD);
      sel_col     <= !(test_active && (test_bus_phase(phase) || test_bus_phase(phase_next)));
      sel_tst     <= test_active && test_bus_phase(phase) && test_bus_phase(phase_next);
      count_clear <= phase_next == RST0;
      ramp_down   <= phase_next == PRAMP;
      ramp_up     <= phase_next == DRAMP;
      latch       <= phase_next == RET2 && remaining_next == 11'd0;

      // test_en is taken with start, as test_active is, and changes only as
      // RST0 begins. test_out then shares its charge with the bus while
      // int_rst holds the ramp, never during a ramp.
      if (phase == IDLE && start)
        test_en <= test_mode;
    end

endmodule
