// ---------------------------------------------------------------------------
// kloramp_column.sv
// Column synchroniser, CDS counter and result clip
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module kloramp_column #(
  parameter int SYNC_STAGES = 2
) (
  input  logic       clk,
  input  logic       reset_n,
  input  logic       count_clear,
  input  logic       ramp_down,
  input  logic       ramp_up,
  input  logic       latch,
  input  logic       comp,
  output logic [9:0] code,
  output logic       code_valid
);

  logic [SYNC_STAGES-1:0] comp_sync;
  logic [SYNC_STAGES-1:0] down_delay;
  logic [SYNC_STAGES-1:0] up_delay;
  logic                   tripped;
  logic                   stopped;
  logic                   down_window;
  logic                   up_window;
  logic [10:0]            counter;
  logic [9:0]             result;

  // Comparator synchroniser
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) comp_sync <= '0;
    else          comp_sync <= {comp_sync[SYNC_STAGES-2:0], comp};

  assign tripped = comp_sync[SYNC_STAGES-1];

  // Count windows
  // Both ramp windows pass through as many stages as the comparator, so a
  // trip in the last counts of a ramp is still counted and the latency
  // cancels between the two ramps.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      down_delay <= '0;
      up_delay   <= '0;
    end else begin
      down_delay <= {down_delay[SYNC_STAGES-2:0], ramp_down};
      up_delay   <= {up_delay[SYNC_STAGES-2:0], ramp_up};
    end

  assign down_window = down_delay[SYNC_STAGES-1];
  assign up_window   = up_delay[SYNC_STAGES-1];

  // Up/down counter
  // The first trip inside a window freezes the count until the window
  // closes, so a comparator that chatters after its decision is ignored.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      counter <= 11'd0;
      stopped <= 1'b0;
    end else begin
      if (!(down_window || up_window)) stopped <= 1'b0;
      else if (tripped)                stopped <= 1'b1;

      if (count_clear)
        counter <= 11'd0;
      else if (down_window && !tripped && !stopped)
        counter <= counter - 11'd1;
      else if (up_window && !tripped && !stopped)
        counter <= counter + 11'd1;
    end

  // Result clip
  // Counter values 1024 to 1535 are over-range and 1536 to 2047 are a
  // negative difference.
  assign result = !counter[10] ? counter[9:0] :
                  !counter[9]  ? 10'd1023     : 10'd0;

  // Result latch
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      code       <= 10'd0;
      code_valid <= 1'b0;
    end else if (count_clear) begin
      code_valid <= 1'b0;
    end else if (latch) begin
      code       <= result;
      code_valid <= 1'b1;
    end

endmodule
