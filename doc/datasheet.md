<!--
  ---------------------------------------------------------------------------
  datasheet.md
  kloramp ADC datasheet
  ---------------------------------------------------------------------------
-->

# kloramp 10-bit single-slope column ADC

## 1 Description

kloramp converts a pixel column level to 10 bits by counting a 100 MHz clock while a shared ramp rises past it. One ramp generator serves a row of columns. Its integrator charges a 10 pF MIM capacitor from a cascoded PMOS source of 0.977 uA, so the ramp rises 0.977 mV per count, and a class-AB Miller buffer copies it onto the 10 pF column bus. The buffer has a quadratic slew-rate-enhancement (SRE) branch that drives its output-stage gates directly when the input and output differ by more than about 0.1 V. Drawn and extracted, it settles the bus to 1 mV within 156 ns of a 1.25 V return at every corner while drawing 143 uA at rest.

Each column has an auto-zeroed comparator and an 11-bit up/down counter. The comparator is AC-coupled through two matched 200 fF MIM capacitors, drawn as unit cells in common centroid, and is auto-zeroed at the column's reset level, so the absolute column level, the comparator offset and the ramp start level drop out. The counter counts down across the reset ramp and up across the signal ramp, and the difference is clipped to 10 bits (digital CDS).

A Python model of errors and noise, fed at every corner by block runs of the same circuits, gives the exact transfer curve, DNL and, from 30 mismatch seeds of a column, the fixed-pattern noise of 128 columns. It agrees with the transistors within 0.013 LSB of INL and 0.25 LSB of trip count, where an ideal converter misses the trip counts by 3.7 to 7.1 LSB. The control logic is placed and routed with the kit's standard cells and meets timing at 100 MHz with a 5 % derate at the slow and fast corners.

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

Auto-zero ends on a moving ramp 128 counts above V0, so the reset conversion trips near count 128 and the signal conversion at 128 + D. The raw result v = N_sig - N_rst is taken modulo 2048. It is the code from 0 to 1023, reads 1023 from 1024 to 1535 and reads 0 from 1536 to 2047. The column signal is positive-going. The swing is 1,024 LSB above the reset level, and since the LSB follows the kit's MIM capacitor corners with the bias current fixed, full scale lies between about 0.90 V and 1.11 V over the corners (section 4.1).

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

The figures below come from the run of .ci/run on a clean clone named in section 6.2 (`make test`, which runs `signoff run` on signoff/kloramp.toml, signoff/ramp_buffer.toml and signoff/comparator.toml), unless a table names another run. The ramp buffer and the comparator are drawn. Every bench that holds them simulates their extracted layouts (capacitance only) with the n-well junction estimates of layout/well_caps.py, and the kit buffers between the logic and the analog blocks are simulated from the kit's layout with capacitance. The integrator, the level shifters and the test switches are still simulated from their schematics, with kit junction areas and estimated wire loads, so every whole-circuit row holds at least one schematic block. The corners are tt (3.3 V, 1.2 V, 27 C), ss_hot (3.0 V, 1.08 V, 85 C), ss_cold (3.0 V, 1.08 V, -20 C), ff_cold (3.6 V, 1.32 V, -20 C) and ff_hot (3.6 V, 1.32 V, 85 C), with the kit's resistor and capacitor corners at the slow and fast ones.

### 4.1 Conversion

The whole-circuit rows are given below. The limits are the specification's, except those marked own, which are the project's. The full scale is the input swing of 1,024 LSB from the end-point slope of the five adc_inl levels (full_scale_v).

| row | tt | ss_hot | ss_cold | ff_cold | ff_hot | limit |
|---|---|---|---|---|---|---|
| INL after CDS, end-point (LSB) | 0.027 | 0.031 | 0.030 | 0.029 | 0.055 | 1.5 |
| latched code against trip times (LSB) | 0.58 | 0.58 | 0.61 | 0.62 | 0.71 | 1 (own) |
| full scale, 1,024 LSB (V) | 0.996 | 0.899 | 0.908 | 1.117 | 1.104 | |
| first mid-scale code after power-up / ideal | 1.004 | 1.114 | 1.098 | 0.897 | 0.907 | 0.85 to 1.15 |
| code shift, reset level +-100 mV (LSB) | 0.0004 | | | | | 1 |
| wrong codes, mid-scale, over-range, under-range | 0 | | | | | 0 |
| vdd current over a conversion (uA) | 200.2 | | | | | 300 |
| test-bus code against normal code (LSB) | 0 | | | | | 1 |
| code change, test_mode raised inside DRAMP (LSB) | 1 | | | | | 1 (own) |
| temporal noise after CDS, estimate (LSB rms) | 0.249 | 0.277 | 0.240 | 0.225 | 0.259 | 0.35 (stretch) |

The LSB and with it the full scale and the mid-scale ratio move with the kit's MIM capacitor corners (+10 % at the slow corners, -10 % at the fast ones), because the bias current is fixed by the bench. A level of 0.90 V above reset therefore reaches code 1023 at ss_hot. The two test-mode rows compare latched codes of two conversions of the same level, so a trip that lands near a clock edge can round apart by one code (section 5).

### 4.2 Supply current

The vdd current at tt is split below by block, with the comparator's small vddl current on a line of its own. The total is the average over one conversion of the IP with its single column (adc_func). The buffer and comparator figures are their currents at rest in their own benches, and the rest is the difference.

| consumer at tt | current (uA) | run |
|---|---|---|
| ramp buffer at rest, SRE branch included | 143.1 | buf_loop, extracted |
| comparator, vdd part | 8.4 | comp_delay, extracted |
| comparator, vddl part | 1.3 | comp_delay, extracted |
| integrator, bias mirrors, V0 follower, ramp current and switching, by difference | 48.7 | |
| total vdd over a conversion | 200.2 | adc_func, extracted buffer and comparator |

### 4.3 Temporal noise

The temporal noise after CDS is split below by contributor, each the worst over the codes. It is an estimate from .noise runs with the CDS sampling applied afterwards, because ngspice has no periodic noise analysis (adc_noise, extracted buffer and comparator, doc/notes/noise.md).

| contributor (LSB rms) | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| V0 follower and its reference | 0.087 | 0.101 | 0.084 | 0.075 | 0.091 |
| ramp buffer | 0.077 | 0.091 | 0.073 | 0.066 | 0.083 |
| ramp source current | 0.167 | 0.172 | 0.162 | 0.160 | 0.170 |
| comparator | 0.143 | 0.169 | 0.138 | 0.123 | 0.152 |
| total, worst code | 0.249 | 0.277 | 0.240 | 0.225 | 0.259 |

The drawn comparator's preamp outputs carry about 22 fF of wiring each, three times its 7 fF band-limit capacitor, so its decision band is narrower than on the schematic. That lowers both its own noise and the ramp-path noise that it samples, and the total at ss_hot fell from 0.340 LSB on the schematic comparator to 0.277 LSB.

### 4.4 Ramp buffer

The ramp buffer rows are given below, from the extracted layout with its well estimates. The settling rows hold the buffer with the integrator (schematic) driving it, so the sign-off table lists them as schematic runs.

| row | tt | ss_hot | ss_cold | ff_cold | ff_hot | limit |
|---|---|---|---|---|---|---|
| settling to 1 mV after the 1.25 V return (ns) | 123.3 | 155.2 | 120.2 | 107.2 | 114.9 | 300 (150 at tt, stretch) |
| settling to 1 mV after the 0.25 V return (ns) | 74.9 | 80.4 | 65.3 | 68.2 | 80.9 | 300 (150 at tt, stretch) |
| phase margin at 1 pF, worst of 0.4, 1.0, 1.75 V (deg) | 97.1 | 97.8 | 104.1 | 95.0 | 90.1 | 50 |
| phase margin at 12 pF, worst of 0.4, 1.0, 1.75 V (deg) | 65.2 | 67.6 | 70.9 | 61.5 | 58.7 | 50 |
| quiescent current (uA) | 143.1 | 136.6 | 138.7 | 151.3 | 146.0 | |

Over 30 fixed mismatch seeds at tt, with 12 pF and the input at 0.4 V, the phase margin is 62.9 degrees at the lowest seed and 69.4 at the highest, with a mean of 65.5 and a sigma of 1.5 degrees (row phase_margin_mismatch of signoff/ramp_buffer.toml, which holds every seed to 50 degrees).

The same figures of the first layout, before the buffer was redrawn for its current paths and matching, and of the schematic are given below. The first-layout figures come from `signoff sim signoff/kloramp.toml` runs on that layout before it was redrawn (doc/notes/ramp_buffer.md, section 4), and the schematic figures from the sign-off before any layout (settling) and from buf_loop runs with `--schematic` (phase margin).

| figure | netlist | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| settling after the 1.25 V return (ns) | first layout | 130.9 | 163.2 | 135.2 | 113.7 | 124.6 |
| | schematic | 105 | 116 | 102 | 85 | 106 |
| settling after the 0.25 V return (ns) | first layout | 81.4 | 77.5 | 62.8 | 63.5 | 83.0 |
| | schematic | 55 | 86 | 70 | 57 | 77 |
| phase margin at 1 pF, worst input (deg) | first layout | 96.5 | 97.3 | 103.3 | 94.3 | 89.7 |
| | schematic | 98.1 | 99.0 | 105.2 | 95.8 | 91.1 |
| phase margin at 12 pF, worst input (deg) | first layout | 64.3 | 67.0 | 69.6 | 60.4 | 58.2 |
| | schematic | 65.4 | 68.2 | 70.8 | 61.4 | 59.1 |

The redrawn layout settles the 1.25 V return 6 to 15 ns sooner than the first one at every corner and gains up to 1.3 degrees of margin. Against the schematic, extraction slows the 1.25 V return by 9 to 39 ns at every corner, and the 0.25 V return by 4 to 20 ns at tt, ff_cold and ff_hot, while at ss_hot and ss_cold the extracted 0.25 V return is 5 to 6 ns faster. With wire resistance extracted as well, the redrawn buffer settles the 1.25 V return at ff_cold in 100.5 ns against 100.2 ns with capacitance only (make ramp-buffer-rc, doc/runs/ramp_buffer_rc.md, without the well estimates), so the output path drops no voltage that the settling sees.

The worst input of the loop is 0.4 V at every corner and load. The loop gain at tt with 12 pF is shown below for the three inputs (buf_loop run of section 6.2, extracted buffer, drawn by scripts/plot_loop.py).

![Loop gain of the buffer at 12 pF](img/buf_loop.png)

The figure below shows both returns at tt on the 10 pF bus (buf_settle run of section 6.2, extracted buffer, drawn by scripts/plot_settle.py).

![Ramp bus after the two returns](img/buf_settle.png)

The SRE branch is compared below with the buffer that has its four injection devices removed, as the paper that the technique comes from compares its amplifier with and without the branch (A Wideband Hybrid Envelope Tracking Supply Modulator with a Slew-Rate-Enhanced Linear Amplifier, Electronics, 2024, section 2.2.3). Both are runs at tt on the schematic (make buf-nosre, recorded in doc/runs/buf_nosre.txt), made before any layout. The slew is the 80 % to 20 % fall of the 1.25 V return on the 10 pF bus, and the quiescent current is the buffer's vdd current at rest.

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

During both returns the voltage across either nulling resistor stays below 0.47 V and the resistor ends below 3.2 V at every corner (buf_settle, extracted). The kit model's vmax warnings seen in whole-circuit logs come only from the Newton iterations of the first operating point (doc/notes/ramp_buffer.md, section 6).

### 4.5 Comparator

The comparator rows are given below, from its extracted layout with its well estimate. The offset is the mismatch run of 30 fixed seeds at tt, quoted before CDS.

| row | tt | ss_hot | ss_cold | ff_cold | ff_hot | limit |
|---|---|---|---|---|---|---|
| offset after auto-zero, sigma (mV) | 0.375 | | | | | 2 |
| rising edge after balance at 0.0977 V/us (ns) | 57.9 | 73.2 | 57.2 | 44.5 | 58.8 | 100 (own) |
| falling edge after balance (ns) | 55.0 | 58.6 | 52.2 | 51.4 | 57.6 | 100 (own) |
| peak test-bus current during power-up (uA) | 0.006 | 0.005 | 0.006 | 0.007 | 0.006 | 1 (own) |

On the schematic the same runs gave an offset sigma of 0.396 mV, rising edges of 28.4 to 46.0 ns and falling edges of 16.8 to 18.8 ns (doc/notes/comparator.md, section 3). The extracted edges are longer because of the wiring on the preamp outputs (section 4.3). They are the same in both ramps, since the rising delay moves by less than 0.5 ns for a 1.0 V column step, so they drop out in CDS, and INL over the corners rose from 0.005 to 0.028 LSB on the schematic to 0.027 to 0.055 LSB. Over 200 fixed seeds at tt the schematic comparator's offset has a mean of 1.03 mV, a sigma of 0.37 mV and a largest sample of 2.20 mV, and no sample failed (make comp-mismatch, recorded in doc/runs/comp_mismatch_200.md, not rerun on the extracted comparator). The mean comes from the trip level of the second stage and cancels in CDS.

### 4.6 Model of errors and noise

The model (doc/notes/model.md) takes its parameters at each corner from block runs that its bench makes in the same sign-off: a run of the shared core with three columns on the 10 pF bus and the .noise runs. It then runs the adc_inl deck and compares its trip counts before CDS and its INL with the transistors'. Every code transition is solved exactly, and INL and DNL are taken over the codes reached. Beside the model, the bench prints an ideal converter with the fitted LSB, the same counter and no error terms, so the power of each agreement row shows. Its figures at every corner are given below (bench model, extracted buffer and comparator, the other blocks on their schematics).

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot | limit |
|---|---|---|---|---|---|---|
| codes reached, missing codes | 0 to 1023, 0 | 0 to 1023, 0 | 0 to 1023, 0 | 0 to 1023, 0 | 0 to 1023, 0 | |
| INL over the codes reached (LSB) | 0.028 | 0.030 | 0.026 | 0.030 | 0.075 | 1.5 |
| DNL over the codes reached (LSB) | 0.0001 | 0.0001 | 0.0001 | 0.0001 | 0.0003 | |
| INL, model against transistors, five levels (LSB) | 0.007 | 0.005 | 0.008 | 0.012 | 0.011 | 0.5 |
| same, ideal converter (LSB) | 0.027 | 0.031 | 0.030 | 0.029 | 0.055 | |
| trip counts, model against transistors, both ramps (LSB) | 0.076 | 0.062 | 0.248 | 0.089 | 0.044 | 0.5 (own) |
| same, ideal converter (LSB) | 5.12 | 7.08 | 5.09 | 3.68 | 5.15 | |
| INL and DNL with temporal noise, code density (LSB) | 0.10, 0.10 | 0.14, 0.13 | 0.08, 0.11 | 0.13, 0.14 | 0.18, 0.15 | |
| same, ideal converter (LSB) | 0.10, 0.12 | 0.15, 0.20 | 0.13, 0.17 | 0.12, 0.15 | 0.13, 0.18 | |
| temporal noise after CDS (LSB rms) | 0.249 | 0.277 | 0.240 | 0.225 | 0.259 | 0.35 (stretch) |

The ideal converter's own INL and DNL are zero. Its INL agreement equals the transistor INL, so that row alone could not tell a fitted model from none, while its trip counts miss the transistors' by the comparator delay and the buffer lag (3.7 to 7.1 LSB), which the model's terms bring within 0.25 LSB. The INL and DNL with temporal noise come from one code-density run of 256 draws per LSB, and are the spread of such a run as much as of the converter, as the ideal converter's figures show.

The fitted parameters are listed below. The droop is the loss of ramp current over the 1,280-count signal ramp from the source's output conductance. The delays are taken after the bus crosses the comparator's trip level at the corner's slope, and the logic skew is fitted to the latched codes of the adc_inl run.

| parameter | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| LSB, bus slope times 10 ns (mV) | 0.973 | 0.877 | 0.887 | 1.090 | 1.077 |
| droop over the signal ramp (%) | 0.0012 | 0.0014 | 0.0018 | 0.0012 | 0.0001 |
| buffer lag (ns) | 10.7 | 13.9 | 10.9 | 8.3 | 11.1 |
| buffer offset (mV) | -0.63 | -0.44 | -0.46 | -0.86 | -0.76 |
| buffer gain error (ppm) | -14 | -15 | -13 | -13 | -18 |
| preamp band time (ns) | 45.1 | 56.8 | 44.7 | 35.9 | 45.0 |
| comparator delay at the reset trip (ns) | 51.6 | 70.2 | 53.2 | 36.7 | 51.4 |
| comparator delay at full scale (ns) | 49.9 | 68.6 | 51.7 | 34.8 | 45.0 |
| logic skew (ns) | 2.30 | 1.84 | 1.80 | 1.83 | 0.54 |

The fixed-pattern noise comes from a bench of its own at tt (model_fpn), so the model's planted fault does not rerun it. It converts one column (both multiplexer switches, the extracted comparator and its kit buffer load) at 30 fixed mismatch seeds, each at dark, 0.45 V and 0.88 V, fits each seed's offset after CDS and gain, and draws 128 columns from the two sigmas and their correlation. Its figures are given below, at tt from the run of section 6.2 and at the other corners from runs outside the sign-off (doc/notes/model.md, section 7.2). The bounds are the 95 % confidence limits of the sigma over 30 seeds.

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| columns that missed a trip, of 30 | 0 | 0 | 0 | 0 | 0 |
| offset after CDS, sigma (LSB) | 0.0011 (0.0009 to 0.0014) | 0.0010 | 0.0008 | 0.0008 | 0.0028 |
| gain error, sigma (%) | 0.0112 (0.0089 to 0.0151) | 0.0105 | 0.0103 | 0.0123 | 0.0338 |
| FPN at dark, 128 columns (LSB rms) | 0.0010 | 0.0009 | 0.0008 | 0.0007 | 0.0025 |
| FPN at code 1023, 128 columns (LSB rms) | 0.100 | 0.094 | 0.093 | 0.111 | 0.295 |

Auto-zero stores the comparator offset and both trips see it, so the column FPN is almost nothing at dark and grows with the signal through the gain error of the two coupling dividers. The ideal converter has no column FPN. What the model leaves out (the RC of the bus across 128 columns, comparator kickback onto the bus, mismatch of the ramp path, which is common to a row) is listed in doc/notes/model.md, section 5. The three figures below are drawn from the model at tt (scripts/plot_model.py on the model and FPN runs at tt of build/work/model, extracted buffer and comparator).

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

The testbench against the model (bench logic_tb) checks 6,412 output runs over 82 cases and finds no failure, and the reset test in Icarus (bench logic_reset) finds no unknown output bit at any falling clock edge through reset and its release, and no output off its reset value after a reset in mid-conversion with the clock stopped (doc/notes/logic.md, section 7.6).

### 4.8 Layout

Two blocks are drawn, each by one Magic script with the kit's device generators, in which every net's track, width and metal4 spine are listed by hand. Each has its own sign-off configuration of kind analog, with the locked corners, and both end in SIGNOFF PASS. Their layouts are summarised below (signoff run of each configuration in the run of section 6.2).

| block | script | size (um) | wiring and well estimates (fF) | of which well estimates (fF) | DRC | LVS | row on the block alone |
|---|---|---|---|---|---|---|---|
| ramp buffer | layout/ramp_buffer.tcl | 155.5 x 129.3 | 868 | 219 on tail, na and nb | no error | match | phase margin at 1 and 12 pF, every corner, and at 12 pF over 30 mismatch seeds |
| comparator | layout/comparator.tcl | 67.3 x 97.2 | 216 | 46 on tail | no error | match | offset sigma after auto-zero, 30 mismatch seeds |

DRC runs the kit's KLayout deck without its antenna rules and without its density rules, which apply to a finished tile and not to a block. Neither is run on either block.

In the buffer the input pair is one array of ten fingers in one ring, dummy, MIN1 MIN1, MIN2 MIN2 MIN2 MIN2, MIN1 MIN1, dummy, and each SRE half is split in two and placed A B B A about the pair in wells of its own source net. The class-AB replicas stand beside the devices that they copy with the same finger width. The output devices, their straps and their vias are sized for the 1.3 mA return current at ff_cold with the kit's current-density rules, vdd and vss are fed at the output stage, and the bias devices return on a rail of their own (doc/notes/ramp_buffer.md, section 2). In the comparator each coupling capacitor is two unit cells placed A B B A in a 3 x 6 array ringed by dummy units, the preamp pair and its mirror load are split A B B A with dummies at the ends, and the two auto-zero switches are the same cell mirrored about the pair's axis (doc/notes/comparator.md, section 2). The figure below shows the buffer (drawn by scripts/plot_layout.py).

![Ramp buffer layout](img/ramp_buffer_layout.png)

### 4.9 Crossed corners

Before the buffer was redrawn and the comparator drawn, each block's shortest bench and adc_inl were run outside CI at four crossings of the corners, and they have not been rerun since: ss at -20 C with 3.6 V and 1.32 V, ff at 85 C with 3.0 V and 1.08 V, ss with the fast passives at 85 C, and ff with the slow passives at -20 C (make crossed-corners, recorded in doc/runs/crossed_corners.md, extracted buffer). All 40 figures met their limits. The smallest margins were a phase margin of 56.4 degrees at 12 pF (ss with the fast passives), a mid-scale ratio of 0.911 and 1.094, and a code agreement of 0.72 LSB. The worst INL was 0.027 LSB.

### 4.10 Supply ripple

A 10 mV (amplitude) 1 MHz sine on vdd during a conversion moves the five adc_inl codes at tt by up to 0.70 LSB, against a clean vdd. The moves differ between the two phases of the sine that were run (largest move 0.36 LSB at 0 degrees and 0.70 LSB at 90 degrees), and are the same for every column of a row at a given level, so the ripple appears as a row-wise error. The specification sets no limit on it. The run is recorded in doc/runs/supply_ripple.md (make supply-ripple, drawn buffer and comparator extracted, integrator, level shifters and test switches on their schematics).

## 5 Test mode

In test mode the column multiplexer keeps col_in through auto-zero and the reset ramp, then switches to test_bus at the start of RET1 with one count in which both switches are open. A DC level on test_bus therefore converts to its height above the column reset level, as a pixel signal does. test_mode is sampled with start, and test_en, which copies the ramp to test_out, is latched with it and changes only as RST0 begins. test_out therefore shares its charge with the bus while the ramp is held at V0, never during a ramp, and a test_mode change inside a conversion takes effect at the next start.

At tt, test-bus levels 0.25 V and 0.67 V above reset converted to 257 and 688, the same codes as the same levels on col_in, and their codes from trip times differ by at most 0.027 LSB between the two modes (adc_test). test_out followed the ramp within 0.26 mV. With test_mode raised inside the signal ramp just before the 0.46 V column trips, the five codes were 41, 257, 472, 688 and 904, against 41, 257, 473, 688 and 904 in a normal conversion, and the codes from trip times moved by at most 0.008 LSB (adc_mode), so the one code is a trip that lands near a clock edge and rounds apart in two conversions. An earlier run of the same deck on the logic before test_en was latched with start read 467 in place of 473 (design review, R9).

## 6 Verification status

Every row of the specification and every project row is met at every corner where it applies, and signoff/pending is empty. The figures of this datasheet come from the run of .ci/run in section 6.2, unless a table names another run. Its kloramp configuration took 1,051 s for its spec check and 675 s for its three planted faults, and all three configurations ended in SIGNOFF PASS.

### 6.1 CPU time

The CPU time of each bench is given below. The whole-circuit decks log their own analysis time, and the figures of those rows come from the run of section 6.2, which ran many benches side by side. The other decks log none, so their rows come from separate `signoff sim` runs of the same sources at every corner of the bench, timed with /usr/bin/time (user and system time of signoff and its children). The model's figure comes from its runs at each corner outside the sign-off (doc/notes/model.md), and the FPN bench's from its run at tt.

| bench | runs | longest run (s) | all runs (s) | source |
|---|---|---|---|---|
| model | 5 | about 430 | about 1,900 | runs outside the sign-off, 5.5 to 7.2 CPU-minutes each |
| model_fpn | 1 (30 seeds) | 700 | 700 | run outside the sign-off |
| adc_inl | 5 | 227 | 1,057 | logged |
| adc_startup | 5 | 141 | 675 | logged |
| adc_mode | 1 | 509 | 509 | logged |
| adc_test | 1 | 300 | 300 | logged |
| adc_func | 1 | 260 | 260 | logged |
| adc_cds | 1 | 136 | 136 | logged |
| adc_noise | 5 | | 416 | timed |
| buf_settle | 5 | | 284 | timed |
| buf_loop | 10 | | 185 | timed |
| buf_loop_low | 30 | | 49 | timed |
| comp_offset | 30 | | 197 | timed |
| comp_delay | 5 | | 45 | timed |
| logic_flow | 1 | about 200 | about 200 | earlier runs |
| logic_tb | 1 | about 12 | about 12 | earlier runs |

buf_loop runs in kloramp.toml and ramp_buffer.toml, and comp_offset in kloramp.toml and comparator.toml. The planted faults rerun their rows: column_test_select runs the model at five corners (about 1,900 s, the largest part of the fault check's 675 s of wall time), comparator_band_limit_cap rebuilds the comparator and runs comp_delay at five corners, logic_count_window runs logic_tb once, and layout_well_tie runs one LVS of the buffer.

### 6.2 Continuous integration

.ci/run builds everything from source through `make test`, which installs the Python packages, builds the netlists, the layouts, their extractions with well estimates and the co-simulation libraries, runs the unit tests (329) and the Icarus smoke testbench (59 cases), and then the three sign-off configurations with their faults. On a clean clone of commit a2ddae7 with an empty HOME and the project's shared folder beside it, read-only, it took 32 minutes 17 seconds of wall time and 158 minutes of CPU on 8 cores (/usr/bin/time), and ended in SIGNOFF PASS for all three configurations with nothing pending. This is over the 30 minutes that CI aims at and the 120 CPU-minutes that the plan budgets. The largest part is the model bench at five corners and its fault, which reruns it at five corners (together about 63 CPU-minutes). The growth of about 40 CPU-minutes since the sign-off before the comparator was drawn comes from the FPN bench (about 12), the longer model bench and its fault run (about 11), the comparator's own configuration (about 4), and the noise, settling and whole-circuit decks on the extracted comparator (about 10). On a machine of 2 cores the same CPU time would take at least 79 minutes, an estimate from the CPU time and not a run, inside the 120 minutes that CI allows.

The temporal noise is an estimate from .noise runs at fixed operating points that converge as DC solutions, with the CDS sampling applied afterwards, because ngspice has no periodic noise analysis (doc/notes/noise.md).
