<!--
  ---------------------------------------------------------------------------
  datasheet.md
  kloramp ADC datasheet
  ---------------------------------------------------------------------------
-->

# kloramp 10-bit single-slope column ADC

## 1 Description

kloramp converts a pixel column level to 10 bits by counting a 100 MHz clock while a shared ramp rises past it. One ramp generator serves a row of columns. Its integrator charges a 10 pF MIM capacitor from a cascoded PMOS source of 0.977 uA, so the ramp rises 0.977 mV per count, and a class-AB Miller buffer copies it onto the 10 pF column bus. The buffer has a quadratic slew-rate-enhancement (SRE) branch that drives its output-stage gates directly when its input and output differ. Drawn and extracted, it settles the bus to 1 mV within 172 ns of a 1.25 V return at every corner while drawing 137 to 151 uA at rest (143 uA at tt).

Each column has an auto-zeroed comparator and an 11-bit up/down counter. The comparator is AC-coupled through two matched 200 fF MIM capacitors, drawn as unit cells in common centroid, and is auto-zeroed at the column's reset level, so the absolute column level, the comparator offset and the ramp start level drop out. Its auto-zero switches are T switches whose middle node is clamped to vddl while they are open, so the floating gates droop by at most 3.0 uV over a 55 us hold. The counter counts down across the reset ramp and up across the signal ramp, and the difference is clipped to 10 bits (digital CDS).

A Python model of errors and noise, fed at every corner by block runs of the same circuits, gives the exact transfer curve, DNL and, from 30 mismatch seeds of a column, the fixed-pattern noise of 128 columns. It agrees with the transistors' codes after CDS within 0.013 LSB at every corner, where an ideal converter and one with a constant comparator delay miss them by 0.053 LSB or more. The control logic is placed and routed with the kit's standard cells and meets timing at 100 MHz with a 5 % derate at the slow and fast corners.

## 2 Conversion

A conversion starts on a start pulse and takes 1,816 counts (18.16 us). The phases are given below. Counts are periods of the 100 MHz clock, from the clock edge at which start is first sampled high.

| phase | first count | counts | int_rst | az | counter |
|---|---|---|---|---|---|
| RST0 | 0 | 32 | 1 | 1 | cleared |
| PRE | 32 | 128 | 0 | 1, 0 for the last 2 counts | held |
| RET0 | 160 | 40 | 1 | 0 | held |
| PRAMP | 200 | 256 | 0 | 0 | down until the comparator trips |
| RET1 | 456 | 40 | 1 | 0 | held, column steps to its signal level |
| DRAMP | 496 | 1,280 | 0 | 0 | up until the comparator trips |
| RET2 | 1,776 | 40 | 1 | 0 | held, result clipped and latched |

Auto-zero ends on a moving ramp 126 counts above V0, two counts before the ramp returns, so that it has opened at the far column of a loaded row before the ramp turns. The reset conversion therefore trips near count 126 and the signal conversion at 126 + D. The raw result v = N_sig - N_rst is taken modulo 2048. It is the code from 0 to 1023, reads 1023 from 1024 to 1535 and reads 0 from 1536 to 2047. The column signal is positive-going. The swing is 1,024 LSB above the reset level, and since the LSB follows the kit's MIM capacitor corners with the bias current fixed, full scale lies between about 0.90 V and 1.11 V over the corners (section 4.1).

A conversion is valid only once V0, the level that every ramp starts from, has settled. V0 follows its reference through the integrator's filter of 480 kOhm and 2 pF, which charges from zero at power-up and runs down while ibias is away, and a conversion started while V0 still rises begins its signal ramp higher than its reset ramp and reads low. The first conversion whose code is used must therefore start 10 us or more after vdd, vddl and ibias have reached their levels, and 10 us or more after ibias returns. That is the wait at ss_cold, the slowest corner, in copies of the power-up deck with a second conversion after the first, both at 0.5 V above reset, run by signoff sim outside CI (extracted buffer and comparator, the integrator, level shifters and test switches on their schematics). With vdd, vddl and ibias raised together in 0.1 us, a first start 10 us after they were up read 563 against 564 for the second conversion, and one 8 us after read 562. After a 10 us cut of ibias, a first start 10 us after its return read 564 against 564. The power-up row of section 4.1 starts its conversion 6 us after vddl is up, inside this wait.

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

The figures below come from the run of .ci/run on a clean clone named in section 6.2 (`make test`, which runs `signoff run` on signoff/kloramp.toml, signoff/ramp_buffer.toml and signoff/comparator.toml side by side), unless a table names another run. The ramp buffer and the comparator are drawn. Every bench that holds them simulates their extracted layouts (capacitance only) with the n-well junction estimates of layout/well_caps.py, and the kit buffers between the logic and the analog blocks are simulated from the kit's layout with capacitance. The integrator, the level shifters and the test switches are still simulated from their schematics, with kit junction areas and estimated wire loads, so every whole-circuit row holds at least one schematic block. Every row control line and vb_col carries an estimate of 128 columns and the row wire (spice/kloramp.spice). The corners are tt (3.3 V, 1.2 V, 27 C), ss_hot (3.0 V, 1.08 V, 85 C), ss_cold (3.0 V, 1.08 V, -20 C), ff_cold (3.6 V, 1.32 V, -20 C) and ff_hot (3.6 V, 1.32 V, 85 C), with the kit's resistor and capacitor corners at the slow and fast ones.

### 4.1 Conversion

The whole-circuit rows are given below. The limits are the specification's, except those marked own, which are the project's. The full scale is the input swing of 1,024 LSB from the end-point slope of the five adc_inl levels (full_scale_v).

| row | tt | ss_hot | ss_cold | ff_cold | ff_hot | limit |
|---|---|---|---|---|---|---|
| INL after CDS, end-point (LSB) | 0.004 | 0.005 | 0.003 | 0.004 | 0.009 | 1.5 |
| latched code against trip times (LSB) | 0.90 | 0.74 | 0.61 | 0.71 | 0.16 | 1 (own) |
| full scale, 1,024 LSB (V) | 0.996 | 0.898 | 0.908 | 1.116 | 1.103 | |
| first mid-scale code after power-up / ideal | 1.004 | 1.114 | 1.096 | 0.897 | 0.907 | 0.85 to 1.15 |
| auto-zero open at the far column before the ramp turns (ns) | 16.0 | 11.4 | 10.9 | 16.4 | 18.5 | 0 or more (own) |
| peak test-bus current during power-up (uA) | 0.005 | 0.005 | 0.004 | 0.005 | 0.802 | 1 (own) |
| code shift, reset level +-100 mV (LSB) | 0.0007 | | | | | 1 |
| wrong codes, mid-scale, over-range, under-range | 0 | | | | | 0 |
| vdd current over a conversion (uA) | 200.8 | | | | | 300 |
| test-bus code against normal code (LSB) | 1 | | | | | 1 |
| code change, test_mode raised inside DRAMP (LSB) | 1 | | | | | 1 (own) |
| temporal noise after CDS, estimate (LSB rms) | 0.249 | 0.279 | 0.239 | 0.223 | 0.260 | 0.35 (stretch) |

The LSB and with it the full scale and the mid-scale ratio move with the kit's MIM capacitor corners (+10 % at the slow corners, -10 % at the fast ones), because the bias current is fixed by the bench. A level of 0.90 V above reset therefore reaches code 1023 at ss_hot. The two test-mode rows compare latched codes of two conversions of the same level, so a trip that lands near a clock edge can round apart by one code (section 5). The auto-zero margin is the time from az_h at the far end of its row line falling below a tenth of vdd to the bus turning 0.1 mV below its peak at the end of PRE. The peak test-bus current at ff_hot rose from 0.006 uA once the select lines carried their row loads (doc/notes/integration.md, section 2.5).

### 4.2 Supply current

The vdd current at tt is split below by block, with the comparator's small vddl current on a line of its own. The total is the average over one conversion of the IP with its single column (adc_func). The buffer and comparator figures are their currents at rest in their own benches, and the rest is the difference.

| consumer at tt | current (uA) | run |
|---|---|---|
| ramp buffer at rest, SRE branch included | 143.1 | buf_loop, extracted |
| comparator, vdd part | 8.4 | comp_delay, extracted |
| comparator, vddl part | 1.3 | comp_delay, extracted |
| integrator, bias mirrors, V0 follower, ramp current and switching, by difference | 49.3 | |
| total vdd over a conversion | 200.8 | adc_func, extracted buffer and comparator |

### 4.3 Temporal noise

The temporal noise after CDS is split below by contributor, each the worst over codes 0 to 1023. It is an estimate from .noise runs with the CDS sampling applied afterwards, because ngspice has no periodic noise analysis (bench model, extracted buffer and comparator, doc/notes/noise.md). The comparator's gates are held at their drains through 10 Gohm with auto-zero open for these runs.

| contributor (LSB rms) | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| V0 follower and its reference | 0.087 | 0.101 | 0.084 | 0.075 | 0.091 |
| ramp buffer | 0.082 | 0.096 | 0.077 | 0.070 | 0.088 |
| ramp source current | 0.152 | 0.157 | 0.148 | 0.145 | 0.155 |
| comparator | 0.154 | 0.181 | 0.148 | 0.132 | 0.164 |
| kT/C of C_int held through each ramp | 0.030 | 0.034 | 0.028 | 0.025 | 0.031 |
| total, worst code | 0.249 | 0.279 | 0.239 | 0.223 | 0.260 |

### 4.4 Ramp buffer

The ramp buffer rows are given below, from the extracted layout with its well estimates. The settling rows hold the buffer with the integrator (schematic) driving it, and buf_settle integrates with the trapezoidal rule at a 1 ns step. The damping row is the least damping ratio of the ramp generator's poles between 1 and 500 MHz, fitted to the impedance at ramp_int with the ramp held at 0.5, 1.1 and 1.7 V (ramp_stability).

| row | tt | ss_hot | ss_cold | ff_cold | ff_hot | limit |
|---|---|---|---|---|---|---|
| settling to 1 mV after the 1.25 V return (ns) | 144.9 | 171.6 | 138.5 | 149.5 | 126.5 | 300 (150 at tt, stretch) |
| settling to 1 mV after the 0.25 V return (ns) | 81.5 | 77.7 | 63.4 | 65.8 | 83.3 | 300 (150 at tt, stretch) |
| bus ripple, 8 to 10 us into the long ramp (uV peak to peak) | 0.048 | 0.077 | 0.076 | 0.030 | 0.036 | 20 (own) |
| least damping ratio of the ramp generator | 0.89 | 0.96 | 0.89 | 0.80 | 0.71 | 0.3 (own) |
| frequency of that pole pair (MHz) | 22.4 | 18.8 | 53.5 | 25.6 | 16.8 | |
| phase margin at 1 pF, worst of 0.4, 1.0, 1.75 V (deg) | 96.8 | 97.4 | 103.8 | 94.7 | 89.9 | 50 |
| phase margin at 12 pF, worst of 0.4, 1.0, 1.75 V (deg) | 65.1 | 67.5 | 70.8 | 61.5 | 58.6 | 50 |
| quiescent current (uA) | 143.1 | 136.6 | 138.7 | 151.3 | 146.0 | |

Over 30 fixed mismatch seeds at tt, with 12 pF and the input at 0.4 V, the phase margin is 61.8 degrees at the lowest seed and 67.1 at the highest (row phase_margin_mismatch of signoff/ramp_buffer.toml, which holds every seed to 50 degrees).

Each SRE half's flipped-voltage follower carries 0.5 pF of cap_cmim from its gate node (ya, yb) to vdd. Without it that loop oscillated near 60 MHz at ss_cold and ff_cold, 3.8 mV peak to peak on ramp_int and 1.1 mV on the bus without decay, which the benches' former gear integration had damped into a ring. The capacitors slowed the 1.25 V return at tt from 121 to 145 ns (doc/notes/ramp_buffer.md, sections 5.9 and 7). The figures of the layouts before the redraw are kept in the same notes, section 4.

The worst input of the loop is 0.4 V at every corner and load. The loop gain at tt with 12 pF is shown below for the three inputs (buf_loop, extracted buffer before the follower-loop capacitors, drawn by scripts/plot_loop.py).

![Loop gain of the buffer at 12 pF](img/buf_loop.png)

The figure below shows both returns at tt on the 10 pF bus (buf_settle, extracted buffer before the follower-loop capacitors, drawn by scripts/plot_settle.py).

![Ramp bus after the two returns](img/buf_settle.png)

The SRE branch is compared below with the buffer that has its four injection devices removed, as the paper that the technique comes from compares its amplifier with and without the branch (A Wideband Hybrid Envelope Tracking Supply Modulator with a Slew-Rate-Enhanced Linear Amplifier, Electronics, 2024, section 2.2.3). Both are runs at tt on the schematic before any layout and before the follower-loop capacitors (make buf-nosre, recorded in doc/runs/buf_nosre.txt). The slew is the 80 % to 20 % fall of the 1.25 V return on the 10 pF bus, and the quiescent current is the buffer's vdd current at rest.

| figure at tt, schematic | with SRE | without SRE |
|---|---|---|
| fall slew of the 1.25 V return (V/us) | 26.6 | 11.1 |
| settling to 1 mV after the 1.25 V return (ns) | 105 | 147 |
| settling to 1 mV after the 0.25 V return (ns) | 55 | 70 |
| quiescent current (uA) | 140.4 | 139.6 |
| phase margin at 1 pF, worst input (deg) | 98.1 | 101.1 |
| phase margin at 12 pF, worst input (deg) | 65.4 | 70.5 |
| unity-gain frequency at 12 pF (MHz) | 12.8 | 11.9 |

The branch costs 0.8 uA of quiescent current and 5 degrees of margin at 12 pF, and more than doubles the slew. The gain of its injection mirror is 1, and the slew stays far below the tenfold rise that the same paper reports (section 2.2.3, Table 1), because a larger mirror gain left the injection lingering after the return, and linear settling then sets the return time. In the clean-clone run the extracted buffer falls at 18.6 to 36.7 V/us over the corners.

During both returns the voltage across either nulling resistor stays below 0.234 V and the resistor ends below 3.1 V at every corner (buf_settle, extracted). The kit model's vmax warnings seen in whole-circuit logs come only from the Newton iterations of the first operating point (doc/notes/ramp_buffer.md, section 6).

### 4.5 Comparator

The comparator rows are given below, from its extracted layout with its well estimate. The offset is the mismatch run of 30 fixed seeds at tt, quoted before CDS. The droop is the change of g1 - g2 over a 55 us hold with the column 1.1 V above its auto-zero level and the ramp below its trip (comp_leak), and the switch leakage the largest current that leaves either gate with auto-zero open, over every held gate level, in the worst of 30 seeds at ff_hot (switch_leak). Both run in signoff/comparator.toml.

| row | tt | ss_hot | ss_cold | ff_cold | ff_hot | limit |
|---|---|---|---|---|---|---|
| offset after auto-zero, sigma (mV) | 0.326 | | | | | 2 |
| rising edge after balance at 0.0977 V/us (ns) | 59.1 | 72.2 | 57.6 | 48.1 | 61.6 | 100 (own) |
| falling edge after balance (ns) | 42.9 | 46.4 | 41.0 | 39.1 | 44.1 | 100 (own) |
| rising delay drift for a 1 V column step (ns) | 0.83 | 0.87 | 0.80 | 0.81 | 0.89 | -1 to 1 (own) |
| droop of g1 - g2 over 55 us (uV) | 2.69 | 0.14 | 2.06 | 3.02 | 0.30 | 60 (own) |
| switch leakage, worst of 30 seeds (fA) | | | | | 18.8 | 240 (own) |

A single open switch, a minimum-length hv NMOS, leaked 8 pA at ff_hot and moved g1 - g2 by 1.93 mV over the 55 us hold (comp_leak on the previous design, scratch run), and a longer switch would have needed 8 um or more (doc/notes/comparator.md, section 1.1). In the T switch the inner device sits at -0.5 V or less between gate and source once the clamp holds the middle node at vddl, and its leakage is below what the DC solution resolves (about 20 fA). The clamp turns on only once az_h is below vddl less its threshold, after both NMOS devices are off, so no complement of az_h is needed.

The preamp pair is one finger array of ten 5 um fingers in one ring with its drains on the inner strips, and the two gate straps are mirrored from the geometry between vss shields. The rising and falling edges are the same in both ramps and drop out in CDS. Their difference comes from a fixed offset of about 0.8 mV after auto-zero, left by 0.73 fF more coupling from g1 to tail than from g2 (doc/notes/comparator.md, section 2). The drift row holds the match of the two input dividers, and 1 ns of drift is about a 0.2 % gain error of the column. Over 200 fixed seeds at tt the schematic comparator before the T switches had an offset sigma of 0.37 mV and a largest sample of 2.20 mV (make comp-mismatch, recorded in doc/runs/comp_mismatch_200.md, not rerun since).

### 4.6 Model of errors and noise

The model (doc/notes/model.md) takes its parameters at each corner from block runs made in the same sign-off: a run of the shared core with four columns on the 10 pF bus (three for the fit, at 0.20, 0.55 and 0.96 of the corner's full scale, and one at 0.76 that the delay fit leaves out), and an AC run of the comparator for its preamp band. Two command benches use them. adc_inl runs its five-column conversion and the block runs one after the other and compares the model with the transistors, and model runs the block runs with the .noise runs and prints the model's transfer, INL, DNL, range and noise. Every code transition is solved exactly, and INL and DNL are taken over the codes reached. Beside each agreement, adc_inl prints the same figure for an ideal converter with the fitted LSB and for the model with a constant comparator delay. Their figures at every corner are given below (extracted buffer and comparator, the other blocks on their schematics).

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot | limit |
|---|---|---|---|---|---|---|
| codes after CDS, model against transistors, five levels (LSB) | 0.011 | 0.012 | 0.013 | 0.012 | 0.009 | 0.05 (own) |
| same, ideal converter (LSB) | 0.061 | 0.075 | 0.073 | 0.053 | 0.062 | |
| same, constant-delay model (LSB) | 0.062 | 0.073 | 0.070 | 0.053 | 0.066 | |
| trip counts, model against transistors, both ramps (LSB) | 0.092 | 0.209 | 0.047 | 0.082 | 0.022 | 0.5 (own) |
| same, ideal converter (LSB) | 5.91 | 7.65 | 6.21 | 4.64 | 5.92 | |
| same, constant-delay model (LSB) | 0.092 | 0.209 | 0.047 | 0.123 | 0.045 | |
| INL, model against transistors, five levels (LSB) | 0.007 | 0.006 | 0.006 | 0.009 | 0.007 | 0.5 |
| same, ideal converter (LSB) | 0.004 | 0.005 | 0.003 | 0.004 | 0.009 | |
| same, constant-delay model (LSB) | 0.004 | 0.005 | 0.003 | 0.003 | 0.008 | |
| held-out delay, fitted law against the block run (ns) | 0.005 | 0.017 | 0.021 | 0.014 | 0.013 | 0.2 (own) |
| codes reached, missing codes | 0 to 1023, 0 | 0 to 1023, 0 | 0 to 1023, 0 | 0 to 1023, 0 | 0 to 1023, 0 | |
| model INL over the codes reached (LSB) | 0.005 | 0.001 | 0.005 | 0.009 | 0.004 | 1.5 |
| model DNL over the codes reached (LSB) | 0.00002 | 0.00001 | 0.00002 | 0.00004 | 0.00002 | |
| INL and DNL with temporal noise, code density (LSB) | 0.11, 0.18 | 0.11, 0.13 | 0.11, 0.12 | 0.09, 0.09 | 0.13, 0.14 | |

The code row is the one that sees the comparator's level-dependent delay: the ideal and constant-delay models miss it at every corner, while both meet the INL row and the constant-delay model meets the trip-count row, as the bench's flags print. The ideal converter's trip counts miss the transistors' by the comparator delay and the buffer lag. The model bench prints its own held-out delay (row model_delay_holdout), whose worst is 0.021 ns. The INL and DNL with temporal noise come from one code-density run of 256 draws per LSB, and are the spread of such a run as much as of the converter.

The fitted parameters are listed below (adc_inl). The droop is the loss of ramp current over the 1,280-count signal ramp from the source's output conductance. The trip lags are taken after the bus crosses the comparator's trip level at the corner's slope, for the reset trip and for a full-scale column step, and the logic skew is fitted to the latched codes of the conversion.

| parameter | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| LSB, bus slope times 10 ns (mV) | 0.973 | 0.877 | 0.887 | 1.090 | 1.077 |
| droop over the signal ramp (%) | -0.0003 | 0.0003 | 0.0006 | -0.0003 | -0.0013 |
| buffer lag (ns) | 10.8 | 14.1 | 10.9 | 8.4 | 10.9 |
| buffer offset (mV) | -0.62 | -0.43 | -0.46 | -0.85 | -0.78 |
| buffer gain error (ppm) | -13 | -15 | -13 | -13 | -18 |
| preamp band time (ns) | 39.6 | 49.5 | 39.3 | 31.6 | 39.4 |
| trip lag at the reset trip (ns) | 59.4 | 77.9 | 61.8 | 45.2 | 58.8 |
| trip lag at a full-scale step (ns) | 60.1 | 78.5 | 62.5 | 45.9 | 59.6 |
| logic skew (ns) | 2.02 | 2.78 | 1.73 | 2.61 | -4.42 |

The fixed-pattern noise comes from a bench of its own at tt (model_fpn), so the model's planted fault does not rerun it. It converts one column (both multiplexer switches, the extracted comparator and its kit buffer load) at 30 fixed mismatch seeds, on a ramp of the corner's design slope with the row's shared bias diode nominal, each at dark, at 0.46 V and at 0.96 V above reset, fits each seed's offset after CDS and gain, and draws 128 columns from the two sigmas and their correlation. At tt it gives an offset sigma of 0.0009 LSB (0.0007 to 0.0012), a gain sigma of 0.0121 % (0.0096 to 0.0163), 0.0008 LSB of FPN at dark and 0.113 LSB at code 1023, and no seed fails to convert. The bounds are the 95 % confidence limits of a sigma over 30 seeds. The record of every corner, made on the same design outside CI (make model-fpn-record, doc/runs/model_fpn.md), gives 0.104 to 0.123 LSB of FPN at code 1023 over the corners. Before the T switches the same bench gave 0.181 LSB at ff_hot, where the open switch leaked. Auto-zero stores the comparator offset and both trips see it, so the column FPN is almost nothing at dark and grows with the signal through the gain error of the two coupling dividers. What the model leaves out (the RC of the bus across 128 columns, comparator kickback onto the bus, mismatch of the ramp path, which is common to a row) is listed in doc/notes/model.md, section 5. The three figures below were drawn from the model at tt before the T switches and the follower-loop capacitors (scripts/plot_model.py).

![Transfer curve from the model at tt](img/model_transfer.png)

![INL and DNL from the model at tt](img/model_inl_dnl.png)

![Fixed-pattern noise from the model at tt](img/model_fpn.png)

### 4.7 Control logic

The control logic is placed and routed by the kit's stock OpenROAD flow (scripts/logic_flow.sh, bench logic_flow) and timed at each of the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5 % derate and the flow's extraction of the routed layout. The results are given below. The same extraction serves both corners.

| figure | value | limit |
|---|---|---|
| violations after detailed routing | 0 | 0 |
| setup slack, slow corner (ns) | 6.04 | 0 or more |
| hold slack, slow corner (ns) | 0.37 | 0 or more |
| setup slack, fast corner (ns) | 7.08 | 0 or more |
| hold slack, fast corner (ns) | 0.13 | 0 or more |

The testbench against the model (bench logic_tb) runs 82 cases and finds 0 failures, and the reset test in Icarus (bench logic_reset) finds no unknown output bit at any falling clock edge through reset and its release, and no output off its reset value after a reset in mid-conversion with the clock stopped (doc/notes/logic.md, section 7.6). az falls two counts before int_rst rises at the end of PRE, which the testbench checks in every count.

### 4.8 Layout

Two blocks are drawn, each by one Magic script with the kit's device generators, in which every net's track, width and metal4 spine are listed by hand. Each has its own sign-off configuration of kind analog, with the locked corners, holding the rows that kloramp.toml does not, and both end in SIGNOFF PASS. Their layouts are summarised below (signoff run of each configuration in the run of section 6.2).

| block | script | area (um2) | DRC | LVS | rows of its own configuration |
|---|---|---|---|---|---|
| ramp buffer | layout/ramp_buffer.tcl | 22,835 | no error | match | phase margin at 12 pF over 30 mismatch seeds |
| comparator | layout/comparator.tcl | 5,926 | no error | match | droop of the floating gates at every corner, switch leakage over 30 seeds at ff_hot |

DRC runs the kit's KLayout deck without its antenna rules and without its density rules, which apply to a finished tile and not to a block. The kit's antenna deck, run apart on both blocks, finds no violation of its 31 rules (make antenna, doc/runs/antenna.md). The density rules are not run on either block. The n-well junction estimates are the zero-bias junction of the kit's diode model from area and perimeter, an upper bound for wells that sit 1 to 3 V above the substrate, and they leave out the diode model's fixed term of about 5.6 fF a well.

In the buffer the input pair is one array of ten fingers in one ring, dummy, MIN1 MIN1, MIN2 MIN2 MIN2 MIN2, MIN1 MIN1, dummy, and each SRE half is split in two and placed A B B A about the pair in wells of its own source net. A ring of substrate ties on vss closes round the matched row. The class-AB replicas stand beside the devices that they copy with the same finger width. The output devices, their straps and their vias are sized for the 1.3 mA return current at ff_cold with the kit's current-density rules, vdd and vss are fed at the output stage, and the bias devices return on a rail of their own (doc/notes/ramp_buffer.md, section 2). In the comparator each coupling capacitor is two unit cells placed A B . B A in a 3 x 7 array ringed by dummy units, the preamp pair is one array in one ring with end dummies and its drains on the inner strips, the mirror load is split A B B A, and the T switches of both sides are the same cells mirrored about the pair's axis (doc/notes/comparator.md, section 2). The figure below shows the buffer (drawn by scripts/plot_layout.py).

![Ramp buffer layout](img/ramp_buffer_layout.png)

### 4.9 Crossed corners

Before the buffer was redrawn and the comparator drawn, each block's shortest bench and adc_inl were run outside CI at four crossings of the corners, and they have not been rerun since: ss at -20 C with 3.6 V and 1.32 V, ff at 85 C with 3.0 V and 1.08 V, ss with the fast passives at 85 C, and ff with the slow passives at -20 C (make crossed-corners, recorded in doc/runs/crossed_corners.md, extracted buffer). All 40 figures met their limits. The smallest margins were a phase margin of 56.4 degrees at 12 pF (ss with the fast passives), a mid-scale ratio of 0.911 and 1.094, and a code agreement of 0.72 LSB. The worst INL was 0.027 LSB. The recording script still reads adc_inl as a plain deck and has not been run against its command bench.

### 4.10 Supply ripple

A 10 mV (amplitude) 1 MHz sine on vdd during a conversion moved the five adc_inl codes at tt by up to 0.70 LSB, against a clean vdd, before the comparator's T switches and the buffer's follower-loop capacitors. The moves differ between the two phases of the sine that were run (largest move 0.36 LSB at 0 degrees and 0.70 LSB at 90 degrees), and are the same for every column of a row at a given level, so the ripple appears as a row-wise error. The specification sets no limit on it. The run is recorded in doc/runs/supply_ripple.md (make supply-ripple), and has not been repeated since adc_inl became a command bench.

## 5 Test mode

In test mode the column multiplexer keeps col_in through auto-zero and the reset ramp, then switches to test_bus at the start of RET1. A DC level on test_bus therefore converts to its height above the column reset level, as a pixel signal does. The logic leaves one count between the two select edges, but at the far column the select lines rise slowly through the level shifters, so both switches conduct together for part of each switch-over and col_in briefly meets test_bus. test_mode is sampled with start, and test_en, which copies the ramp to test_out, is latched with it and changes only as RST0 begins. test_out therefore shares its charge with the bus while the ramp is held at V0, never during a ramp, and a test_mode change inside a conversion takes effect at the next start.

At tt, test-bus levels 0.25 V and 0.67 V above reset converted to 257 and 689, against 257 and 688 for the same levels on col_in, and their codes from trip times differ by at most 0.027 LSB between the two modes (adc_test). test_out followed the ramp within 0.26 mV. With test_mode raised inside the signal ramp just before the 0.46 V column trips, the five codes were 41, 257, 473, 689, 905, against 42, 258, 473, 689, 905 in a normal conversion, and the codes from trip times moved by at most 0.001 LSB (adc_mode), so a code that moves is a trip that lands near a clock edge and rounds apart in two conversions. An earlier run of the same deck on the logic before test_en was latched with start read 467 in place of 473 (design review, R9).

## 6 Verification status

Every row of the specification and every project row is met at every corner where it applies, and signoff/pending is empty. The figures of this datasheet come from the run of .ci/run in section 6.2, unless a table names another run. In that run the kloramp configuration took 1,235 s of wall time for its spec check and 378 s for its three planted faults, and all three configurations ended in SIGNOFF PASS. Each planted fault was caught, as listed below.

| fault | configuration | what it plants | caught by |
|---|---|---|---|
| column_test_select | kloramp | the PMOS gate of the test-bus switch on sel_col_b | model_inl: 96.2 to 132.5 LSB over the codes reached (0 to 733 up to 785), no missing code |
| comparator_band_limit_cap | kloramp | the band-limit capacitor at an input unit's size, in the schematic and the layout | comparator_rise_delay: 137.2 to 174 ns |
| logic_count_window | kloramp | the up window one stage early | logic_bench: 91 failed checks |
| layout_well_tie | ramp_buffer | one part's ring tied to the wrong SRE half | LVS: tail, na and nb unmatched |

### 6.1 CPU time

The CPU time of each bench in the run of section 6.2 is given below. The whole-circuit decks log their own analysis time, and the other runs are given as the time from the writing of a run's deck to the end of its log, each run on one core of a loaded machine, so they are upper bounds of its CPU. A command bench is the sum of its runs. The FPN bench ran its 30 seeds eight at a time beside the other benches, so its sum overstates its CPU most. buf_loop is timed separately (earlier run of the same sources, /usr/bin/time), because its runs wait in the queue after their decks are written.

| bench | runs | all runs (s) | source |
|---|---|---|---|
| adc_inl | 5 conversions, 10 block and band runs | 2,408 (conversions 1,748 logged) | run times |
| model | 15 block, band and .noise runs | 693 | run times |
| model_fpn | 30 seeds | 3,011 | run times, eight at a time |
| adc_startup | 5 | 884 | logged |
| adc_mode | 1 | 521 | logged |
| adc_func | 1 | 425 | logged |
| adc_test | 1 | 268 | logged |
| adc_cds | 1 | 224 | logged |
| buf_settle | 5 | 258 | run times |
| buf_loop | 10 | about 185 | timed separately |
| comp_offset | 30 | 191 | run times |
| comp_delay | 5 | 47 | run times |
| ramp_stability | 5 | 26 | run times |
| buf_loop_low (ramp_buffer.toml) | 30 | 197 | run times |
| comp_leak (comparator.toml) | 5 | 26 | run times |
| switch_leak (comparator.toml) | 30 | 72 | run times |
| column_test_select fault, model at 5 corners | 15 | 584 | run times |
| comparator_band_limit_cap fault, comp_delay at 5 corners | 5 | 37 | run times, after a rebuild of the comparator |

Every conversion and .noise deck runs once a corner. Only the block and band decks run in two benches (adc_inl and model), and the model's planted fault reruns the model bench, which holds no conversion.

### 6.2 Continuous integration

.ci/run builds everything from source through `make test`, which installs the Python packages, builds the netlists, the layouts, their extractions with well estimates and the co-simulation libraries, runs the unit tests (421) and the Icarus smoke testbench (59 cases), and then the three sign-off configurations side by side with their faults. On a clean clone of commit ff03646 with an empty HOME and the project's shared folder beside it, read-only, it took 28 minutes 31 seconds of wall time and 145 minutes of CPU on 8 cores (8,636 s user and 90 s system, /usr/bin/time), and ended in SIGNOFF PASS for all three configurations with nothing pending.

A second clean-clone run, on commit 3cc9a24, which adds only documents, the FPN record and a layout change whose drawn geometry is the same, gave the same figures in every row and took 32 minutes 3 seconds and 160 CPU-minutes (9,495 s user and 101 s system), so load alone moves both by about 10 %. The wall time is therefore at the 30 minutes that CI aims at, not safely within it. The CPU time is over the 115 CPU-minutes that the plan budgets for the 10-bit CI, and about the 151 to 162 CPU-minutes of the clean-clone runs before these changes. The arrangement of the benches saved less than the plan counted on, for three reasons. The conversion deck now integrates with gear at reltol 1e-4 as the block decks do, which removed a code error of 0.04 LSB at the lowest level and costs about 50 s a corner. The block deck holds four columns, one of them the held-out level, and runs in both adc_inl and model. The model's fault reruns the block and .noise decks at five corners. The comparator's leakage rows and the ramp generator's stability row added about 2 CPU-minutes. Unloaded runs are faster: the .noise deck that took 101 s in this run at tt took 49 s of CPU alone on the machine. On a machine of 2 cores the run would take about 75 to 85 minutes, an estimate from the CPU time and the earlier run pinned to 2 cores, not a run, inside the 120 minutes that CI allows.

The temporal noise is an estimate from .noise runs at fixed operating points that converge as DC solutions, with the CDS sampling applied afterwards, because ngspice has no periodic noise analysis (doc/notes/noise.md).
