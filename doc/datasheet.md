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

The figures below come from the last whole sign-off, the run of .ci/run on a clean clone of the final commit (`signoff run signoff/kloramp.toml` and `signoff run signoff/ramp_buffer.toml`). The ramp buffer is simulated from its extracted layout (capacitance only) in every bench that holds it. Every other block is simulated from its schematic, with kit junction areas and estimated wire loads. The corners are tt (3.3 V, 1.2 V, 27 C), ss_hot (3.0 V, 1.08 V, 85 C), ss_cold (3.0 V, 1.08 V, -20 C), ff_cold (3.6 V, 1.32 V, -20 C) and ff_hot (3.6 V, 1.32 V, 85 C), with the kit's resistor and capacitor corners at the slow and fast ones.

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

### 4.2 Ramp buffer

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

The worst input of the loop is 0.4 V at every corner and load. The figure below shows both returns at tt on the 10 pF bus (buf_settle run of the last sign-off, extracted buffer, drawn by scripts/plot_settle.py).

![Ramp bus after the two returns](img/buf_settle.png)

With the SRE injection devices removed, the phase margin at tt on the schematic is 101.1 and 70.5 degrees at 1 pF and 12 pF, against 98.1 and 65.4 degrees with them (make buf-loop-nosre, recorded in doc/runs/buf_loop_nosre.txt).

During both returns the voltage across either nulling resistor stays below 0.49 V and the resistor ends below 3.2 V at every corner (buf_settle, extracted). The kit model's vmax warnings seen in whole-circuit logs come only from the Newton iterations of the first operating point (doc/notes/ramp_buffer.md, section 4).

### 4.3 Comparator

The comparator rows are given below. The offset is the schematic mismatch run of 30 fixed seeds at tt, quoted before CDS.

| row | tt | ss_hot | ss_cold | ff_cold | ff_hot | limit |
|---|---|---|---|---|---|---|
| offset after auto-zero, sigma (mV) | 0.40 | | | | | 2 |
| rising edge after balance at 0.0977 V/us (ns) | 36.2 | 46.0 | 34.2 | 28.4 | 39.5 | 100 (own) |
| falling edge after balance (ns) | 17.7 | 17.6 | 16.8 | 18.0 | 18.8 | 100 (own) |
| peak test-bus current during power-up (uA) | 0.006 | 0.005 | 0.006 | 0.007 | 0.006 | 1 (own) |

Over 200 fixed seeds at tt the offset has a mean of 1.03 mV, a sigma of 0.37 mV and a largest sample of 2.20 mV, and no sample failed (make comp-mismatch, recorded in doc/runs/comp_mismatch_200.md, schematic). The mean comes from the trip level of the second stage and cancels in CDS.

### 4.4 Layout

The ramp buffer is drawn in Magic by layout/ramp_buffer.tcl with the kit's device generators, and measures 149.4 um by 116.3 um. The kit's KLayout DRC deck finds no error in it, and LVS against the schematic matches (`signoff run signoff/ramp_buffer.toml`). The input pair is interdigitated with end dummies in one well, and each SRE half is split in two and placed A B B A about the pair in wells of its own source net. The figure below shows the layout (drawn by scripts/plot_layout.py).

![Ramp buffer layout](img/ramp_buffer_layout.png)

### 4.5 Crossed corners

Each block's shortest bench and adc_inl were also run outside CI at four crossings of the corners: ss at -20 C with 3.6 V and 1.32 V, ff at 85 C with 3.0 V and 1.08 V, ss with the fast passives at 85 C, and ff with the slow passives at -20 C (make crossed-corners, recorded in doc/runs/crossed_corners.md, extracted buffer). All 40 figures met their limits. The smallest margins were a phase margin of 56.4 degrees at 12 pF (ss with the fast passives), a mid-scale ratio of 0.911 and 1.094, and a code agreement of 0.72 LSB. The worst INL was 0.027 LSB.

## 5 Test mode

In test mode the column multiplexer keeps col_in through auto-zero and the reset ramp, then switches to test_bus at the start of RET1 with one count in which both switches are open. A DC level on test_bus therefore converts to its height above the column reset level, as a pixel signal does. test_mode is sampled with start, and test_en, which copies the ramp to test_out, is latched with it and changes only as RST0 begins. test_out therefore shares its charge with the bus while the ramp is held at V0, never during a ramp, and a test_mode change inside a conversion takes effect at the next start.

At tt, test-bus levels 0.25 V and 0.67 V above reset converted to 257 and 689, against 257 and 688 for the same levels on col_in, and test_out followed the ramp within 0.26 mV (adc_test). The 0.67 V trip lands within 0.5 ns of a clock edge. In a run of the same deck on the schematic buffer, its codes from trip times in the two modes differed by 0.001 LSB, so the one code is rounding. With test_mode raised inside the signal ramp just before the 0.46 V column trips, the five codes were 41, 257, 473, 688 and 904, against 41, 257, 472, 688 and 904 in a normal conversion, and the codes from trip times moved by at most 0.003 LSB (adc_mode, the run of `signoff sim` after the last sign-off). The same deck on the logic before the fix read 467 in place of 473.

## 6 Verification status

The last two runs of .ci/run on a clean clone took 11 minutes 6 seconds and 12 minutes 51 seconds of wall time on 8 cores, and 49 and 57 minutes of CPU, on the same figures, with the unit tests, the logic testbench and both sign-off configurations. The CPU time of each bench is given below, from the run logs of that sign-off and from single runs with `signoff sim` on the same netlists where a log gives no time.

| bench | runs | longest run (s) | all runs (s) |
|---|---|---|---|
| adc_inl | 5 | 160 | 768 |
| adc_startup | 5 | 143 | 669 |
| adc_mode | 1 | 262 | 262 |
| adc_func | 1 | 243 | 243 |
| adc_test | 1 | 241 | 241 |
| adc_cds | 1 | 113 | 113 |
| adc_noise | 5 | 53 | about 240 |
| buf_settle | 5 | 47 | about 200 |
| comp_offset | 30 | 5 | about 150 |
| buf_loop | 20 | 11 | about 170 |
| comp_delay | 5 | 8 | about 35 |

buf_loop runs in both configurations. The planted faults add the comparator fault's comp_delay runs and one LVS of the layout fault.

The rows and parts listed below are not built yet and stand in signoff/pending:

- the Python model of errors and noise and its agreement with the transistors,
- the logic's bench against the model, its Icarus reset test and its OpenROAD flow with slack,
- the planted circuit fault that moves a figure of the model, and the planted logic fault.

The temporal noise is an estimate from .noise runs at fixed operating points that converge as DC solutions, with the CDS sampling applied afterwards, because ngspice has no periodic noise analysis (doc/notes/noise.md).
