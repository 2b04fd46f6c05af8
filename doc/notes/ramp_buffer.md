<!--
  ---------------------------------------------------------------------------
  ramp_buffer.md
  Ramp buffer design notes
  ---------------------------------------------------------------------------
-->

# Ramp buffer design notes

## 1 Design

The buffer is a PMOS-input folded-cascode Miller amplifier with a class-AB output stage. A floating PMOS and NMOS pair between the two output gates (gp, gn) and two replica stacks set about 75 uA of quiescent current in the output devices. Each output gate has its own rppd and cap_cmim Miller branch to out.

The SRE branch has two halves. In each half a flipped-voltage follower holds a low-impedance node one Vsg above one input (na above inn, nb above inp), and a small PMOS with its gate on the other input and its source on that node conducts 0.2 uA at balance and a square-law current once the error exceeds about 0.1 V. A falling error pushes both output gates up through a PMOS mirror, and a rising error pulls both down through an NMOS mirror, with k = 1. The two injections cancel at balance, so the SRE branch adds about 8 % to the unity-gain frequency (gm_SRE about 0.08 gm1 at tt, ss_cold and ff_cold), which the Miller compensation is sized for.

## 2 Layout

The core is drawn by layout/ramp_buffer.tcl in Magic with the kit's device generators, and `make layout` writes build/layout/ramp_buffer.gds. Devices stand in three rows, each on a common bottom line: the bias, cascode-load, class-AB and output PMOS devices, the matched PMOS row, and the NMOS devices with the two rppd nulling resistors. Every device has its own guard ring, tied to its body net. Gate stubs run up on metal2 to a routing channel above their row, and source, drain and body stubs run down to the channel below. Each net has one metal3 track a channel side, and a net on more than one track gets a metal4 spine near the middle of its terminals.

The matched row is placed about the input pair's axis. MIN1 and MIN2 are each split into two halves of two 15 um fingers, placed MIN1 MIN2 MIN2 MIN1 in one n-well on tail, with a shorted dummy finger at each end. Each SRE half is split in two parts, and each part (follower finger, SRE device of 2 um, follower finger) sits in a well of its own source net (na or nb) with the SRE device at its centre. The parts are placed A B (pair) B A, so both SRE halves share the pair's centroid, and wells of different nets stand 2 um apart. RZP and RZN stand side by side, and CCP and CCN side by side right of the rows, with their bottom plates merged on out. The output devices are at the right ends of their rows, next to the out spine.

The layout's figures are listed below (`signoff run signoff/ramp_buffer.toml` and `signoff extract`, capacitance only).

| figure | value |
|---|---|
| size | 149.4 x 116.3 um |
| kit DRC deck | no error |
| LVS against the schematic | match |
| extracted devices (fingers apart) | 83 transistors, 2 rppd, 2 cap_cmim |
| wiring capacitance | 0.70 pF in all, 46 fF on gp, 35 fF on gn |

The extracted netlist replaces the schematic in every bench that holds the buffer. Against the schematic, the last sign-off on the extraction gave 131 ns against 105 ns for the 1.25 V return at tt, 163 ns worst at ss_hot, and a worst phase margin of 58.2 degrees against 59.1 degrees (ff_hot, 12 pF, 0.4 V input). The wiring on the output-stage gates and on the SRE mirror nodes slows the returns, and the margin is lowest at the 0.4 V input on both netlists. The schematic carried no estimated wire load inside the buffer. The four estimates in spice/ramp_gen.spice stand for the wires between the integrator and the buffer, which are not drawn, and stay.

## 3 Failures met

### 3.1 Output pole too low in the first cut

The first output stage (48 uA, MOUTP 60u/0.6u, MOUTN 20u/0.6u, 2.5 pF of Miller capacitance) gave 7.1 MHz and 51 degrees at 10 pF in the first loop-gain run at tt. Its output gm was 1.0 mS, so the output pole sat near 13 MHz at 10 pF. The output devices were widened at L = 0.5 um (gm 2.05 mS at 75 uA), the Miller capacitance was cut to 2 x 0.83 pF, and the nulling resistors were lengthened to 8.4 kOhm to place a left-half-plane zero near 25 MHz. buf_loop then gave 67 degrees at 12 pF and 13 MHz at tt.

### 3.2 SRE injection lingering after the 0.25 V return

With k = 4 and 0.1 uA per SRE device at balance, the stand-in settling run at tt (PWL ramp through 1 kOhm, 10 pF) took 121 ns for the 0.25 V return against 58 ns with the injection devices removed. The SRE mirror diodes, idling at 0.1 uA in weak inversion, took about 50 ns to turn off after a return, so the injected current ran on past the target and the output undershot by 12 mV (0.25 V return) and 23 mV (1.25 V return). The mirror gain was lowered to k = 1 and the SRE devices were widened to carry 0.2 uA at balance, which speeds the recovery of the mirror nodes. The same stand-in run then gave 87 ns and 57 ns, and buf_settle with the integrator gives 98 ns and 54 ns at tt.

### 3.3 Layout: gate ends too close to the guard ring

The first GDS from the kit's Magic generator failed 158 checks of the kit's KLayout deck (pSD.i, pSD.i1, pSD.j, pSD.j1). With its default guard ring and no bottom gate contact, the generator leaves the gate end of an hv device 0.22 um from the ring's implant, where the rules ask 0.40 um. The ring is now moved out with the generator's set_y_to_guard parameter (0.9 um).

### 3.4 Layout: metal2 of the strips against the gate bar

In the same run, 135 Metal2 spacing errors (M2.b) came from the generator's own via1 and metal2 on the source and drain strips, which end 0.15 um below the metal2 gate bar of the L = 0.5 um devices. The strips now get their via1 from the layout script at their middle, and the generator draws via1 on the gate bar only.

### 3.5 Layout: rppd without EXTBlock

LVS found no rppd in the first GDS, because Magic writes the resistor without the EXTBlock marker (111/0) that the kit's extraction needs. layout/extblock.py adds the marker over each resistor's poly strip, grown as in the kit's own rppd cell, and the Makefile runs it after Magic.

### 3.6 Layout: long tracks slowed the returns

The first clean layout routed every net to a column of metal4 spines right of the devices. Its extraction put 1.04 pF of wiring on the buffer (57 fF on each SRE mirror node, 60 to 73 fF on the follower nodes and the output-stage gates), and buf_settle at tt took 163 ns for the 1.25 V return and 96 ns for the 0.25 V return, against 105 ns and 55 ns on the schematic. Each net's spine now stands near the middle of its own terminals, and spines share a column where their heights do not overlap. The wiring fell to 0.70 pF, and the returns to 131 ns and 81 ns.

## 4 Nulling resistors in their model range

In the whole-circuit runs adc_func and adc_test, the kit's r3_cmc model of RZP and RZN (and of the integrator's rppd resistors) prints that V(i1,c) and V(i2,c) exceed vmax. Those are the voltages of the resistor ends against its substrate terminal, not across the resistor, and the kit leaves vmax at the model default of 9.9e9 V. The warnings stand before and during ngspice's dynamic gmin stepping, ahead of the "Initial Transient Solution" line of the run log, and never during the transient. They come from Newton iterations of the first operating point, not from the returns.

buf_settle records the real stress during both returns at every corner (extracted buffer, last runs of `signoff sim signoff/kloramp.toml buf_settle`), as listed below.

| corner | peak across RZP or RZN (V) | peak of either end to substrate (V) |
|---|---|---|
| tt | 0.32 | 2.76 |
| ss_hot | 0.20 | 2.43 |
| ss_cold | 0.26 | 2.32 |
| ff_cold | 0.49 | 3.11 |
| ff_hot | 0.36 | 3.20 |

At most 0.49 V across 16 um of rppd is far inside the model's range, and the ends never leave the supply range, so the resistors were not resized.
