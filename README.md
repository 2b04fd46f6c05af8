<!--
  ---------------------------------------------------------------------------
  README.md
  kloramp 10-bit single-slope column ADC
  ---------------------------------------------------------------------------
-->

# kloramp

kloramp is a 10-bit single-slope column ADC for CMOS image sensors in IHP SG13G2. It holds a shared ramp generator and one column. The ramp generator is a cascoded PMOS current source into a 10 pF MIM integrator, copied onto a 10 pF column bus by a class-AB Miller buffer with quadratic slew-rate enhancement (SRE). The SRE branch injects current straight into the output-stage gates when the buffer is far from balance, so the ramp returns quickly across the heavy bus without raising the quiescent current. Each column has an auto-zeroed two-stage comparator and a digital CDS counter, which counts down across a 256-count reset ramp and up across a 1,280-count signal ramp of 0.977 mV per count. A production test mode converts a test-bus level and copies the ramp to a test pin.

The analog side runs from vdd (3.0 to 3.6 V, sg13_hv devices) and the logic from vddl (1.08 to 1.32 V, sg13g2_stdcell), from -20 to 85 C. The bias current (10 uA) and the 100 MHz counter clock come from outside the IP.

## 1 Block diagram

```
 ibias --> ramp_integrator --ramp_int--> ramp_buffer --ramp (10 pF bus)--+--> comparator.ramp
              ^ int_rst_h                  (class-AB + SRE)             +--test_switch--> test_out
              |                                                                      ^ test_en
 col_in   --test_switch (sel_col)--+--> comparator.col --> comp_out (vddl) --> kloramp_ctrl --> code[9:0]
 test_bus --test_switch (sel_tst)--+      ^ az_h                               | int_rst az sel_col sel_tst test_en
                                           +------------- upshift x5 <----------+
```

## 2 Results

The figures below come from the run of .ci/run on a clean clone named in the datasheet (section 6.2), at the typical corner (tt, 3.3 V, 1.2 V, 27 C) unless the row says otherwise. The ramp buffer and the comparator are drawn, and every bench that holds them simulates their extracted layouts (capacitance only, with n-well junction estimates). The kit buffers between the logic and the analog side are simulated from the kit's layout. The integrator, the level shifters and the test switches are still simulated from their schematics with kit junction areas and estimated wire loads, so every whole-circuit row holds a schematic block and signoff reports it as met on the schematic. The limits are the specification's, except the rows marked own. The swing is 1,024 LSB, which is 0.996 V above the reset level at tt and 0.898 V to 1.116 V over the corners (adc_inl).

| row | figure | tt result | limit | run | netlist |
|---|---|---|---|---|---|
| inl | INL after CDS, five levels, end-point line | 0.004 LSB (0.009 LSB worst) | 1.5 LSB | adc_inl | extracted buffer and comparator |
| code_agreement (own) | latched code against code from trip times | 0.90 LSB (0.90 worst) | 1 LSB | adc_inl | extracted buffer and comparator |
| reset_shift | code shift for a reset level moved by +-100 mV | 0.0007 LSB | 1 LSB | adc_cds | extracted buffer and comparator |
| function_typical | wrong codes among mid-scale, over-range, under-range | 0 | 0 | adc_func | extracted buffer and comparator |
| supply_current | vdd current over one conversion | 201 uA | 300 uA | adc_func | extracted buffer and comparator |
| function_corners | first mid-scale code after power-up over ideal | 1.004 (0.897 to 1.114) | 0.85 to 1.15 | adc_startup | extracted buffer and comparator |
| az_far_margin (own) | auto-zero open at the far column before the ramp turns | 16.0 ns (10.9 ns least) | 0 ns | adc_startup | extracted buffer and comparator |
| startup_mux_current (own) | peak test-bus current while the supplies ramp | 0.005 uA (0.80 uA worst) | 1 uA | adc_startup | extracted buffer and comparator |
| test_mode | test-bus codes against normal codes | 1 LSB | 1 LSB | adc_test | extracted buffer and comparator |
| mode_change (own) | codes with test_mode raised inside the signal ramp | 1 LSB | 1 LSB | adc_mode | extracted buffer and comparator |
| settle_1v25 | buffer within 1 mV after the 1.25 V return | 145 ns (172 worst) | 300 ns | buf_settle | extracted buffer |
| settle_0v25 | buffer within 1 mV after the 0.25 V return | 81 ns (83 worst) | 300 ns | buf_settle | extracted buffer |
| bus_ripple (own) | bus deviation from a line 8 to 10 us into the long ramp | 0.05 uV (0.08 uV worst) | 20 uV | buf_settle | extracted buffer |
| ramp_damping (own) | least damping ratio of the ramp generator's poles | 0.89 (0.71 least) | 0.3 | ramp_stability | extracted buffer |
| phase_margin | follower, worst of three inputs, 1 pF and 12 pF | 96.8 and 65.1 deg (58.6 deg worst) | 50 deg | buf_loop | extracted |
| phase_margin_mismatch (own) | follower at 12 pF and 0.4 V, 30 mismatch seeds | 61.8 deg lowest | 50 deg | buf_loop_low | extracted |
| comparator_offset | offset sigma after auto-zero, 30 seeds | 0.326 mV | 2 mV | comp_offset | extracted |
| comparator_rise_delay (own) | rising edge after balance | 59.1 ns (72.2 worst) | 100 ns | comp_delay | extracted |
| comparator_fall_delay (own) | falling edge after balance | 42.9 ns (46.4 worst) | 100 ns | comp_delay | extracted |
| comparator_delay_drift (own) | rising delay change for a 1 V column step | 0.83 ns (0.89 worst) | -1 to 1 ns | comp_delay | extracted |
| comparator_droop (own) | change of g1 - g2 over a 55 us hold, column 1.1 V up | 2.69 uV (3.0 uV worst) | 60 uV | comp_leak | extracted |
| switch_leakage (own) | leakage off either gate, worst of 30 seeds at ff_hot | 18.8 fA | 240 fA | switch_leak | extracted |
| noise (stretch) | temporal noise after CDS, estimate from .noise | 0.249 LSB (0.279 worst) | 0.35 LSB | model | extracted buffer and comparator |
| recovery (stretch) | ramp recovery after the 1.25 V and 0.25 V returns | 145 and 81 ns | 150 ns | buf_settle | extracted buffer |
| model_inl | model INL over the codes reached, fed by block runs at the corner | 0.005 LSB (0.009 worst) | 1.5 LSB | model | extracted buffer and comparator |
| model_agreement | model against transistor INL, five levels | 0.007 LSB (0.009 worst) | 0.5 LSB | adc_inl | extracted buffer and comparator |
| fraction_agreement (own) | model against transistor codes after CDS, five levels | 0.011 LSB (0.013 worst) | 0.05 LSB | adc_inl | extracted buffer and comparator |
| trip_agreement (own) | model against transistor trip counts, both ramps | 0.092 LSB (0.209 worst) | 0.5 LSB | adc_inl | extracted buffer and comparator |
| delay_holdout, model_delay_holdout (own) | fitted delay law at a level left out of the fit | 0.005 ns (0.021 worst) | 0.2 ns | adc_inl, model | extracted comparator |
| fpn_columns (own) | columns of 30 mismatch seeds that fail to convert | 0 (FPN 0.0008 LSB dark, 0.113 LSB full scale) | 0 | model_fpn | extracted comparator |
| logic_bench | failed checks of the logic testbench against the model | 0 | 0 | logic_tb | RTL |
| logic_reset | output bits unknown around reset in Icarus | 0 | 0 | logic_reset | RTL |
| stopped_clock_reset (own) | output bits off their reset value after a reset with the clock stopped | 0 | 0 | logic_reset | RTL |
| logic_routing | violations after detailed routing | 0 | 0 | logic_flow | routed logic |
| logic slack | setup and hold slack at slow and fast, 5 % derate | 6.04 and 0.37 ns slow, 7.08 and 0.13 ns fast | 0 ns | logic_flow | routed logic |

Every row above holds at every corner where the specification asks for it, in the same run (datasheet, section 4). The whole sign-off is made by `signoff run` on signoff/kloramp.toml, signoff/ramp_buffer.toml and signoff/comparator.toml, which `make test` runs side by side. The last two hold the drawn blocks' DRC, LVS, extraction and the rows on the block alone that kloramp.toml does not hold. All three end in SIGNOFF PASS, with all four planted faults caught and nothing left in signoff/pending. DRC runs the kit's KLayout deck without its antenna and density rules, and the kit's antenna deck, run apart, finds no violation on either block (make antenna).

## 3 Set-up

Two commands set up and check the design on a fresh machine:

```
make sim     # builds the netlists, the layout and the logic, then converts at typical
make test    # everything CI runs: unit tests, the logic testbench, signoff run
```

`make sim` first installs the Python packages of requirements.txt from PyPI, then converts a mid-scale, an over-range and an under-range level with the single column of the IP (bench adc_func) and prints the codes and the supply current. `make test` is what `.ci/run` calls. Both need PDK_ROOT (the folder that holds ihp-sg13g2) and FLOW_HOME (the flow folder of the OpenROAD flow scripts) in the environment, and stop with an error naming the variable when either is unset.

## 4 Tools

The project needs the tools below on the PATH. They are part of the machine image, apart from the Python packages, which the first make command installs from PyPI.

| tool | use |
|---|---|
| signoff | the project's sign-off command; only its last line SIGNOFF PASS means signed off |
| ngspice 45 | every bench, with d_cosim for the logic |
| xschem | netlists of the leaf cells |
| Verilator | co-simulation libraries of the logic |
| Icarus Verilog | logic testbenches and the reset test |
| Yosys | synthesis check of the logic |
| Magic, Netgen | layouts of the ramp buffer and the comparator with the kit's device generators, their extraction and LVS (through signoff) |
| OpenROAD flow scripts (at $FLOW_HOME), OpenROAD, KLayout | placement, routing and timing of the control logic |
| Python 3 with numpy, scipy, matplotlib, pytest, klayout | the model of errors and noise, bench post scripts and their tests, the EXTBlock fix-up and the plots |

The IHP SG13G2 kit is read from $PDK_ROOT and the OpenROAD flow scripts from $FLOW_HOME.

## 5 Repository

The sources are laid out as below.

| folder | content |
|---|---|
| cells | xschem leaf cells: ramp_integrator, ramp_buffer, comparator, upshift, test_switch |
| layout | Magic scripts of the drawn ramp buffer and comparator, the GDS fix-up and the n-well junction estimates |
| spice | hand-written levels above the leaves: ramp_gen, column, kloramp |
| rtl | SystemVerilog control logic and its co-simulation tops |
| benches | ngspice decks, one per bench |
| kloramp | the converter model, its bench, Python measurements and bench post scripts |
| flow | OpenROAD flow settings and constraints of the control logic |
| signoff | sign-off configuration, the locked limits and the pending list |
| tests | unit tests of the model and the measurements, the logic testbenches and the planted faults |
| doc | design review, datasheet and design notes |
| scripts | build, plot and recording scripts (make antenna, buf-nosre, comp-mismatch, crossed-corners, model-fpn-record, model-plots, ramp-buffer-rc, step-halving, supply-ripple) |
