# ---------------------------------------------------------------------------
# constraint.sdc
# Timing constraints of the column control logic
# ---------------------------------------------------------------------------

current_design kloramp_ctrl

# Clock
set period 10.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Port budgets, a fifth of the period
set budget  [expr {0.2 * $period}]
set inputs  [get_ports {rst_n start test_mode comp}]
set outputs [all_outputs]

set_input_delay  -clock clk -max $budget $inputs
set_input_delay  -clock clk -min 0.1     $inputs
set_output_delay -clock clk -max $budget $outputs
set_output_delay -clock clk -min 0.0     $outputs

# Asynchronous inputs
# comp and rst_n change at any time and each enters a two-stage
# synchroniser, so their hold checks are dropped. Setup keeps the input
# budget as a bound on the wire to the first stage.
set_false_path -hold -from [get_ports {comp rst_n}]

# Derates on cell and net delays
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late  -cell_delay -net_delay 1.05
