<!--
  ---------------------------------------------------------------------------
  datasheet.md
  kloramp ADC datasheet
  ---------------------------------------------------------------------------
-->

# kloramp 10-bit single-slope column ADC

## 1 Description

kloramp converts a pixel column level to 10 bits by counting a 100 MHz clock while a shared ramp rises past it. One ramp generator serves a row of columns. Its integrator charges a 10 pF MIM capacitor from a cascoded PMOS source of 0.977 uA, so the ramp rises 0.977 mV per count, and a class-AB Miller buffer copies it onto the 10 pF column bus. The buffer has a quadratic slew-rate-enhancement (SRE) branch that drives its output-stage gates directly when the input and output differ by more than about 0.1 V. Drawn and extracted, it settles the bus to 1 mV within 165 ns of a 1.25 V return at every corner while drawing 140 uA at rest.

Each column has an auto-zeroed comparator and an 11-bit up/down counter. The comparator is AC-coupled through two matched 200 fF MIM capacitors and is auto-zeroed at the column's reset level, so the absolute column level, the comparator offset and the ramp start level drop out. The counter counts down across the reset ramp and up across the signal ramp, and the difference is clipped to 10 bits (digital CDS).

A Python model of errors and noise, fed at every corner by block runs of the same circuits, gives the full transfer curve, DNL and the fixed-pattern noise of 128 columns, and agrees with the transistors within 0.021 LSB of INL and 0.20 LSB of trip count. The control logic is placed and routed with the kit's standard cells and meets timing at 100 MHz with a 5 % derate at the slow and fast corners.

## 2 Conversion

A conversion starts on a start pulse and takes 1,816 counts (18.16 us). The phases are given below. Counts are periods of the 100 MHz clock, from the clock edge at which start is first sampled high.

| phase | first count | counts | int_rst | az | counter |
|---|---|---|---|---|---|
| RST0 | 0 | 32 | 1 | 1 | cleared |
| PRE | 32 | 128 | 0 | 1 | held |
| RET0 | 160 | 40 | 1 | 0 | held |
| PRAMP | 200 | 256 | 0 | 0 | down until the comparator trips |
| RET1 | 456 | 40 | 1 | 0 | held, column steps to its signal level |
| DRAMP | 496 | 1,280 | 0 | 0 | up until the comparator trips |
| RET2 | 1,776 | 40 | 1 | 0 | held, result clipped and latched |

Auto-zero ends on a moving ramp 128 counts above V0, so the reset conversion trips near count 128 and the signal conversion at 128 + D. The raw result v = N_sig - N_rst is taken modulo 2048. It is the code from 0 to 1023, reads 1023 from 1024 to 1535 and reads 0 from 1536 to 2047. The column signal is positive-going, from 0 to 1.0 V above the reset level.

## 3 Ports

The ports of the IP (subcircuit kloramp with the logic kloramp_ctrl) are listed below.

| port | domain | direction | function |
|---|---|---|---|
| vdd | 3.0 to 3.6 V | supply | analog supply |
| vddl | 1.08 to 1.32 V | supply | logic supply |
| vss | | supply | ground |
| ibias | vdd | input | 10 uA bias current into the IP |
| col_in | vdd | input | pixel column |
| test_bus | vdd | input | test level, converted in test mode |
| ramp | vdd | output | ramp bus, 10 pF of columns and wire |
| test_out | vdd | output | copy of the ramp in test mode |
| clk | vddl | input | 100 MHz count clock |
| rst_n | vddl | input | asynchronous reset, active low |
| start | vddl | input | starts a conversion |
| test_mode | vddl | input | selects test mode, sampled with start |
| code[9:0] | vddl | output | result |
| code_valid | vddl | output | result valid |

## 4 Characteristics

The figures below come from the last whole sign-off of the final sources (`make signoff`, which runs `signoff run signoff/kloramp.toml` and `signoff run signoff/ramp_buffer.toml`), unless a table names another run. The ramp buffer is simulated from its extracted layout (capacitance only) in every bench that holds it. Every other block is simulated from its schematic, with kit junction areas and estimated wire loads. The corners are tt (3.3 V, 1.2 V, 27 C), ss_hot (3.0 V, 1.08 V, 85 C), ss_cold (3.0 V, 1.08 V, -20 C), ff_cold (3.6 V, 1.32 V, -20 C) and ff_hot (3.6 V, 1.32 V, 85 C), with the kit's resistor and capacitor corners at the slow and fast ones.

### 4.1 Conversion

The whole-circuit rows are given below. The limits are the specification's, except those marked own, which are the project's.

| row | tt | ss_hot | ss_cold | ff_cold | ff_hot | limit |
|---|---|---|---|---|---|---|
| INL after CDS, end-point (LSB) | 0.005 | 0.005 | 0.008 | 0.006 | 0.028 | 1.5 |
| latched code against trip times (LSB) | 0.79 | 0.41 | 0.47 | 0.68 | 0.41 | 1 (own) |
| first mid-scale code after power-up / ideal | 1.002 | 1.112 | 1.098 | 0.895 | 0.907 | 0.85 to 1.15 |
| code shift, reset level +-100 mV (LSB) | 0.0006 | | | | | 1 |
| wrong codes, mid-scale, over-range, under-range | 0 | | | | | 0 |
| vdd current over a conversion (uA) | 198 | | | | | 300 |
| test-bus code against normal code (LSB) | 1 | | | | | 1 |
| code change, test_mode raised inside DRAMP (LSB) | 1 | | | | | 1 (own) |
| temporal noise after CDS, estimate (LSB rms) | 0.30 | 0.34 | 0.29 | 0.27 | 0.32 | 0.35 (stretch) |

The mid-scale ratio follows the LSB, which moves with the kit's MIM capacitor corners (+10 % at the slow corners, -10 % at the fast ones), because the bias current is fixed by the bench. The two test-mode rows compare latched codes of two conversions of the same level, so a trip that lands near a clock edge can round apart by one code (section 5).

### 4.2 Supply current

The vdd current at tt is split below by block, with the comparator's small vddl current on a line of its own. The total is the average over one conversion of the IP with its single column (adc_func). The buffer and comparator figures are their currents at rest in their own benches, and the rest is the difference.

| consumer at tt | current (uA) | run |
|---|---|---|
| ramp buffer at rest, SRE branch included | 140.5 | buf_loop, extracted |
| comparator, vdd part | 8.4 | comp_delay, schematic |
| comparator, vddl part | 1.3 | comp_delay, schematic |
| integrator, bias mirrors, V0 follower, ramp current and switching, by difference | 48.7 | |
| total vdd over a conversion | 197.6 | adc_func, extracted buffer |

### 4.3 Temporal noise

The temporal noise after CDS is split below by contributor, each the worst over the codes. It is an estimate from .noise runs with the CDS sampling applied afterwards, because ngspice has no periodic noise analysis (adc_noise, extracted buffer, doc/notes/noise.md).

| contributor (LSB rms) | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| V0 follower and its reference | 0.093 | 0.108 | 0.089 | 0.081 | 0.098 |
| ramp buffer | 0.115 | 0.133 | 0.107 | 0.101 | 0.126 |
| ramp source current | 0.167 | 0.172 | 0.162 | 0.160 | 0.170 |
| comparator | 0.204 | 0.237 | 0.192 | 0.177 | 0.220 |
| total, worst code | 0.303 | 0.340 | 0.288 | 0.271 | 0.321 |

### 4.4 Ramp buffer

The ramp buffer rows are given below, from the extracted layout. The settling rows hold the buffer with the integrator (schematic) driving it, so the sign-off table lists them as schematic runs.

| row | tt | ss_hot | ss_cold | ff_cold | ff_hot | limit |
|---|---|---|---|---|---|---|
| settling to 1 mV after the 1.25 V return (ns) | 131 | 163 | 135 | 114 | 125 | 300 (150 at tt, stretch) |
| settling to 1 mV after the 0.25 V return (ns) | 81 | 77 | 63 | 64 | 83 | 300 (150 at tt, stretch) |
| phase margin at 1 pF, worst of 0.4, 1.0, 1.75 V (deg) | 96.5 | 97.3 | 103.3 | 94.3 | 89.7 | 50 |
| phase margin at 12 pF, worst of 0.4, 1.0, 1.75 V (deg) | 64.4 | 67.0 | 69.6 | 60.4 | 58.2 | 50 |

Extraction costs the buffer some speed and a little margin. The same figures on the schematic are given below, the settling from the sign-off before the layout and the phase margin from buf_loop runs with `--schematic`.

| figure on the schematic | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| settling after the 1.25 V return (ns) | 105 | 116 | 102 | 85 | 106 |
| settling after the 0.25 V return (ns) | 55 | 86 | 70 | 57 | 77 |
| phase margin at 1 pF, worst input (deg) | 98.1 | 99.0 | 105.2 | 95.8 | 91.1 |
| phase margin at 12 pF, worst input (deg) | 65.4 | 68.2 | 70.8 | 61.4 | 59.1 |

The worst input of the loop is 0.4 V at every corner and load. The loop gain at tt with 12 pF is shown below for the three inputs (buf_loop run of the last sign-off, extracted buffer, drawn by scripts/plot_loop.py).

![Loop gain of the buffer at 12 pF](img/buf_loop.png)

The figure below shows both returns at tt on the 10 pF bus (buf_settle run of the last sign-off, extracted buffer, drawn by scripts/plot_settle.py).

![Ramp bus after the two returns](img/buf_settle.png)

The SRE branch is compared below with the buffer that has its four injection devices removed, as the paper that the technique comes from compares its amplifier with and without the branch (A Wideband Hybrid Envelope Tracking Supply Modulator with a Slew-Rate-Enhanced Linear Amplifier, Electronics, 2024, section 2.2.3). Both are runs at tt on the schematic (make buf-nosre, recorded in doc/runs/buf_nosre.txt). The slew is the 80 % to 20 % fall of the 1.25 V return on the 10 pF bus, and the quiescent current is the buffer's vdd current at rest.

| figure at tt, schematic | with SRE | without SRE |
|---|---|---|
| fall slew of the 1.25 V return (V/us) | 26.6 | 11.1 |
| settling to 1 mV after the 1.25 V return (ns) | 105 | 147 |
| settling to 1 mV after the 0.25 V return (ns) | 55 | 70 |
| quiescent current (uA) | 140.4 | 139.6 |
| phase margin at 1 pF, worst input (deg) | 98.1 | 101.1 |
| phase margin at 12 pF, worst input (deg) | 65.4 | 70.5 |
| unity-gain frequency at 12 pF (MHz) | 12.8 | 11.9 |

The branch costs 0.8 uA of quiescent current and 5 degrees of margin at 12 pF, and more than doubles the slew. The gain of its injection mirror is 1, and the slew stays far below the tenfold rise that the same paper reports (section 2.2.3, Table 1), because a larger mirror gain left the injection lingering after the return, and linear settling then sets the return time.

During both returns the voltage across either nulling resistor stays below 0.49 V and the resistor ends below 3.2 V at every corner (buf_settle, extracted). The kit model's vmax warnings seen in whole-circuit logs come only from the Newton iterations of the first operating point (doc/notes/ramp_buffer.md, section 4).

### 4.5 Comparator

The comparator rows are given below. The offset is the schematic mismatch run of 30 fixed seeds at tt, quoted before CDS.

| row | tt | ss_hot | ss_cold | ff_cold | ff_hot | limit |
|---|---|---|---|---|---|---|
| offset after auto-zero, sigma (mV) | 0.40 | | | | | 2 |
| rising edge after balance at 0.0977 V/us (ns) | 36.2 | 46.0 | 34.2 | 28.4 | 39.5 | 100 (own) |
| falling edge after balance (ns) | 17.7 | 17.6 | 16.8 | 18.0 | 18.8 | 100 (own) |
| peak test-bus current during power-up (uA) | 0.006 | 0.005 | 0.006 | 0.007 | 0.006 | 1 (own) |

Over 200 fixed seeds at tt the offset has a mean of 1.03 mV, a sigma of 0.37 mV and a largest sample of 2.20 mV, and no sample failed (make comp-mismatch, recorded in doc/runs/comp_mismatch_200.md, schematic). The mean comes from the trip level of the second stage and cancels in CDS.

### 4.6 Model of errors and noise

The model (doc/notes/model.md) takes its parameters at each corner from block runs that its bench makes in the same sign-off: a run of the shared core with three columns on the 10 pF bus, a mismatch run of two comparators alone over six fixed seeds, and the .noise runs. It then runs the adc_inl deck and compares its trip counts and INL with the transistors'. Its figures at every corner are given below (bench model, extracted buffer, the other blocks on their schematics).

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot | limit |
|---|---|---|---|---|---|---|
| INL over every code, 0.1 LSB input steps (LSB) | 0.085 | 0.072 | 0.097 | 0.071 | 0.077 | 1.5 |
| DNL over every code (LSB) | 0.100 | 0.100 | 0.100 | 0.100 | 0.099 | |
| INL, model against transistors, five levels (LSB) | 0.011 | 0.009 | 0.012 | 0.013 | 0.021 | 0.5 |
| trip counts, model against transistors, both ramps (LSB) | 0.200 | 0.047 | 0.150 | 0.012 | 0.098 | 0.5 (own) |
| FPN over 128 columns at full scale (LSB rms) | 0.106 | 0.107 | 0.101 | 0.107 | 0.187 | |
| FPN over 128 columns at mid-scale (LSB rms) | 0.053 | 0.054 | 0.051 | 0.054 | 0.093 | |
| temporal noise after CDS (LSB rms) | 0.303 | 0.340 | 0.288 | 0.271 | 0.321 | 0.35 (stretch) |

The fitted parameters are listed below. The droop is the loss of ramp current over the 1,280-count signal ramp from the source's output conductance. The delays are taken after the bus crosses the comparator's trip level at the corner's slope.

| parameter | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| LSB, bus slope times 10 ns (mV) | 0.973 | 0.877 | 0.887 | 1.090 | 1.077 |
| droop over the signal ramp (%) | 0.0011 | 0.0016 | 0.0019 | 0.0012 | 0.0002 |
| buffer lag (ns) | 10.9 | 14.2 | 10.9 | 8.5 | 11.1 |
| buffer offset (mV) | -0.62 | -0.42 | -0.46 | -0.84 | -0.78 |
| buffer gain error (ppm) | -13 | -15 | -13 | -13 | -18 |
| preamp time constant (ns) | 16.5 | 21.5 | 17.0 | 12.8 | 16.0 |
| comparator delay at the reset trip (ns) | 31.9 | 45.0 | 32.7 | 21.0 | 32.2 |
| comparator delay at full scale (ns) | 31.0 | 43.9 | 32.0 | 20.2 | 26.4 |
| column gain sigma (%) | 0.011 | 0.011 | 0.011 | 0.011 | 0.020 |

The model INL and DNL are quantised by the 0.1 LSB input grid, so a curve with no error reads up to 0.1 LSB, and the transistor INL of the same runs is 0.005 to 0.028 LSB. The CDS delay sigma came out as zero at every corner, because the spread of the six samples at 0.25 V was below what the column gain alone gives, and the model then takes the whole FPN from the gain sigma. The three figures below are drawn from the model at tt (make model-plots, scripts/plot_model.py on the model run of the last sign-off).

![Transfer curve from the model at tt](img/model_transfer.png)

![INL and DNL from the model at tt](img/model_inl_dnl.png)

![Fixed-pattern noise from the model at tt](img/model_fpn.png)

### 4.7 Control logic

The control logic is placed and routed by the kit's stock OpenROAD flow (scripts/logic_flow.sh, bench logic_flow) and timed at each of the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5 % derate and the flow's extraction of the routed layout. The results are given below. The same extraction serves both corners.

| figure | value | limit |
|---|---|---|
| standard cells (flip-flops) | 354 (59) | |
| cell area (um2) | 5,940 | |
| core (um) | 120.0 x 117.2 | |
| violations after detailed routing | 0 | 0 |
| setup slack, slow corner (ns) | 6.27 | 0 or more |
| hold slack, slow corner (ns) | 0.37 | 0 or more |
| setup slack, fast corner (ns) | 7.17 | 0 or more |
| hold slack, fast corner (ns) | 0.13 | 0 or more |

The testbench against the model (bench logic_tb) checks 6,412 output runs over 82 cases and finds no failure, and the reset test in Icarus (bench logic_reset) finds no unknown output bit (doc/notes/logic.md, section 7).

### 4.8 Layout

The ramp buffer is drawn in Magic by layout/ramp_buffer.tcl with the kit's device generators, and measures 149.4 um by 116.3 um. The kit's KLayout DRC deck finds no error in it, and LVS against the schematic matches (`signoff run signoff/ramp_buffer.toml`). The input pair is interdigitated with end dummies in one well, and each SRE half is split in two and placed A B B A about the pair in wells of its own source net. The figure below shows the layout (drawn by scripts/plot_layout.py).

![Ramp buffer layout](img/ramp_buffer_layout.png)

### 4.9 Crossed corners

Each block's shortest bench and adc_inl were also run outside CI at four crossings of the corners: ss at -20 C with 3.6 V and 1.32 V, ff at 85 C with 3.0 V and 1.08 V, ss with the fast passives at 85 C, and ff with the slow passives at -20 C (make crossed-corners, recorded in doc/runs/crossed_corners.md, extracted buffer). All 40 figures met their limits. The smallest margins were a phase margin of 56.4 degrees at 12 pF (ss with the fast passives), a mid-scale ratio of 0.911 and 1.094, and a code agreement of 0.72 LSB. The worst INL was 0.027 LSB.

## 5 Test mode

In test mode the column multiplexer keeps col_in through auto-zero and the reset ramp, then switches to test_bus at the start of RET1 with one count in which both switches are open. A DC level on test_bus therefore converts to its height above the column reset level, as a pixel signal does. test_mode is sampled with start, and test_en, which copies the ramp to test_out, is latched with it and changes only as RST0 begins. test_out therefore shares its charge with the bus while the ramp is held at V0, never during a ramp, and a test_mode change inside a conversion takes effect at the next start.

At tt, test-bus levels 0.25 V and 0.67 V above reset converted to 257 and 689, against 257 and 688 for the same levels on col_in, and test_out followed the ramp within 0.26 mV (adc_test). The 0.67 V trip lands within 0.5 ns of a clock edge. In a run of the same deck on the schematic buffer, its codes from trip times in the two modes differed by 0.001 LSB, so the one code is rounding. With test_mode raised inside the signal ramp just before the 0.46 V column trips, the five codes were 41, 257, 473, 688 and 904, against 41, 257, 472, 688 and 904 in a normal conversion, and the codes from trip times moved by at most 0.003 LSB (adc_mode, the run of `signoff sim` after the last sign-off). The same deck on the logic before the fix read 467 in place of 473.

## 6 Verification status

Every row of the specification and every project row is met at every corner where it applies, and signoff/pending is empty. The whole sign-off of the final sources (`make signoff`) took 23 minutes of wall time and 121 minutes of CPU on 8 cores. Its spec check took 14 minutes and its planted faults 8, and both configurations ended in SIGNOFF PASS. The run of .ci/run on a clean clone is given in section 6.2.

### 6.1 CPU time

The CPU time of each bench is given below, from the analysis times in the ngspice logs of that sign-off, which ran many benches side by side, and from single runs where a log gives no time. The model's time is the sum of its own runs (its adc_inl copy, the block run, the noise runs and six mismatch seeds).

| bench | runs | longest run (s) | all runs (s) |
|---|---|---|---|
| model | 5 | 314 | 1,550 |
| adc_inl | 5 | 189 | 877 |
| adc_startup | 5 | 154 | 680 |
| adc_mode | 1 | 373 | 373 |
| adc_test | 1 | 299 | 299 |
| adc_func | 1 | 274 | 274 |
| adc_cds | 1 | 140 | 140 |
| adc_noise | 5 | 53 | about 240 |
| buf_settle | 5 | 47 | about 200 |
| logic_flow | 1 | about 200 | about 200 |
| comp_offset | 30 | 5 | about 150 |
| buf_loop | 20 | 11 | about 170 |
| comp_delay | 5 | 8 | about 35 |
| logic_tb | 1 | about 12 | about 12 |
| logic_reset | 1 | below 1 | below 1 |

buf_loop runs in both configurations. The planted faults rerun their rows: column_test_select runs the model at five corners (about 1,550 s), comparator_band_limit_cap runs comp_delay at five corners, logic_count_window runs logic_tb once, and layout_well_tie runs one LVS of the buffer.

### 6.2 Continuous integration

.ci/run installs the Python packages, builds the netlists, layout and co-simulation libraries, runs the unit tests (251) and the Icarus smoke testbench, then both sign-off configurations with their faults. On a clean clone with an empty HOME it took 25 minutes 9 seconds of wall time and 130 minutes of CPU on 8 cores, ended in SIGNOFF PASS for both configurations with nothing pending, and gave the same figures as the run above. On a machine of 2 cores the same CPU time would take at least 65 minutes, an estimate from the CPU time and not a run, inside the 120 minutes that CI allows.

The temporal noise is an estimate from .noise runs at fixed operating points that converge as DC solutions, with the CDS sampling applied afterwards, because ngspice has no periodic noise analysis (doc/notes/noise.md).
