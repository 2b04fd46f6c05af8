<!--
  ---------------------------------------------------------------------------
  datasheet.md
  kloramp ADC datasheet
  ---------------------------------------------------------------------------
-->

# kloramp 10-bit single-slope column ADC

## 1 Description

kloramp converts a pixel column level to 10 bits by counting a 100 MHz clock while a shared ramp rises past it. One ramp generator serves a row of columns. Its integrator charges a 10 pF MIM capacitor from a cascoded PMOS source of 0.977 uA, so the ramp rises 0.977 mV per count, and a class-AB Miller buffer copies it onto the 10 pF column bus. The buffer has a quadratic slew-rate-enhancement (SRE) branch that drives its output-stage gates directly when the input and output differ by more than about 0.1 V. It settles the bus to 1 mV within 120 ns of a 1.25 V return at every corner while drawing 140 uA at rest.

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

The figures below come from the last whole sign-off run (`signoff run signoff/kloramp.toml`) on the schematic of every block, with kit junction areas and estimated wire loads. Nothing is drawn yet, so no figure comes from an extracted layout. The corners are tt (3.3 V, 1.2 V, 27 C), ss_hot (3.0 V, 1.08 V, 85 C), ss_cold (3.0 V, 1.08 V, -20 C), ff_cold (3.6 V, 1.32 V, -20 C) and ff_hot (3.6 V, 1.32 V, 85 C), with the kit's resistor and capacitor corners at the slow and fast ones.

### 4.1 Conversion

The whole-circuit rows are given below. The limits are the specification's.

| row | tt | ss_hot | ss_cold | ff_cold | ff_hot | limit |
|---|---|---|---|---|---|---|
| INL after CDS, end-point (LSB) | 0.006 | 0.006 | 0.006 | 0.005 | 0.031 | 1.5 |
| latched code against trip times (LSB) | 0.58 | 0.41 | 0.46 | 0.66 | 0.74 | 1 |
| first mid-scale code after power-up / ideal | 1.002 | 1.112 | 1.096 | 0.895 | 0.907 | 0.85 to 1.15 |
| code shift, reset level +-100 mV (LSB) | 0.0015 | | | | | 1 |
| wrong codes, mid-scale, over-range, under-range | 0 | | | | | 0 |
| vdd current over a conversion (uA) | 198 | | | | | 300 |
| test-bus code against normal code (LSB) | 0 | | | | | 1 |
| temporal noise after CDS, estimate (LSB rms) | 0.30 | 0.34 | 0.29 | 0.27 | 0.32 | 0.35 (stretch) |

The mid-scale ratio follows the LSB, which moves with the kit's MIM capacitor corners (+10 % at the slow corners, -10 % at the fast ones), because the bias current is fixed by the bench.

### 4.2 Ramp buffer

The ramp buffer rows are given below.

| row | tt | ss_hot | ss_cold | ff_cold | ff_hot | limit |
|---|---|---|---|---|---|---|
| settling to 1 mV after the 1.25 V return (ns) | 105 | 116 | 102 | 85 | 106 | 300 (150 at tt, stretch) |
| settling to 1 mV after the 0.25 V return (ns) | 55 | 86 | 70 | 57 | 77 | 300 (150 at tt, stretch) |
| phase margin at 1 pF (deg) | 98.8 | 99.6 | 105.9 | 96.5 | 91.7 | 50 |
| phase margin at 12 pF (deg) | 66.9 | 69.5 | 72.5 | 62.9 | 60.4 | 50 |

The figure below shows both returns at tt on the 10 pF bus (buf_settle run of the last sign-off, schematic, drawn by scripts/plot_settle.py).

![Ramp bus after the two returns](img/buf_settle.png)

With the SRE injection devices removed, the phase margin at tt is 101.7 and 71.9 degrees at 1 pF and 12 pF, against 98.8 and 66.9 degrees with them (make buf-loop-nosre, recorded in doc/runs/buf_loop_nosre.txt).

### 4.3 Comparator

The comparator rows are given below. The offset is the schematic mismatch run of 30 fixed seeds at tt, quoted before CDS.

| row | tt | ss_hot | ss_cold | ff_cold | ff_hot | limit |
|---|---|---|---|---|---|---|
| offset after auto-zero, sigma (mV) | 0.40 | | | | | 2 |
| rising edge after balance at 0.0977 V/us (ns) | 36.2 | 46.0 | 34.2 | 28.4 | 39.5 | 100 (own) |
| falling edge after balance (ns) | 17.7 | 17.6 | 16.8 | 18.0 | 18.8 | 100 (own) |
| peak test-bus current during power-up (uA) | 0.006 | 0.005 | 0.006 | 0.007 | 0.006 | 1 (own) |

Rows marked own are the project's, not the specification's.

## 5 Test mode

In test mode the column multiplexer keeps col_in through auto-zero and the reset ramp, then switches to test_bus at the start of RET1 with one count in which both switches are open. A DC level on test_bus therefore converts to its height above the column reset level, as a pixel signal does. test_out carries the ramp for the whole of test mode. At tt, test-bus levels 0.25 V and 0.67 V above reset converted to 257 and 689, the same codes as the same levels on col_in, and test_out followed the ramp within 0.26 mV (adc_test).

## 6 Verification status

The last whole sign-off ran every bench below on one machine of 8 cores in 6 minutes of wall time (44 minutes of CPU), and a run of .ci/run on a clean clone took about 8 minutes. The time of each run is given below.

| bench | runs | longest run (s) | all runs (s) |
|---|---|---|---|
| adc_inl | 5 | 278 | 972 |
| adc_startup | 5 | 180 | 634 |
| adc_func | 1 | 233 | 233 |
| adc_test | 1 | 184 | 184 |
| adc_cds | 1 | 131 | 131 |
| adc_noise | 5 | 79 | 212 |
| buf_settle | 5 | 27 | 130 |
| comp_offset | 30 | 5 | 110 |
| buf_loop | 10 | 11 | 34 |
| comp_delay | 5 | 6 | 27 |

The rows listed below are not built yet and stand in signoff/pending:

- the Python model of errors and noise and its agreement with the transistors,
- the logic's bench against the model, its Icarus reset test and its OpenROAD flow with slack,
- the drawn ramp buffer, whose rows still hold its schematic,
- the four planted faults.

The temporal noise is an estimate from .noise runs at fixed operating points, with the CDS sampling applied afterwards, because ngspice has no periodic noise analysis. The comparator's operating point in adc_noise converges only through ngspice's transient fallback at tt, ss_cold and ff_cold. In adc_func and adc_test the model of the buffer's rppd nulling resistor warns that the voltage across it exceeds its vmax during the large returns, so the resistor is outside its fitted range for a few nanoseconds. Neither has been resolved yet.
