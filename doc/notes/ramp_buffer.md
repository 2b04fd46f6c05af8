# Ramp buffer design notes

## 1 Design

The buffer is a PMOS-input folded-cascode Miller amplifier with a class-AB output stage. A floating PMOS and NMOS pair between the two output gates (gp, gn) and two replica stacks set about 75 uA of quiescent current in the output devices. Each output gate has its own rppd and cap_cmim Miller branch to out.

The SRE branch has two halves. In each half a flipped-voltage follower holds a low-impedance node one Vsg above one input (na above inn, nb above inp), and a small PMOS with its gate on the other input and its source on that node conducts 0.2 uA at balance and a square-law current once the error exceeds about 0.1 V. A falling error pushes both output gates up through a PMOS mirror, and a rising error pulls both down through an NMOS mirror, with k = 1. The two injections cancel at balance, so the SRE branch adds about 8 % to the unity-gain frequency (gm_SRE about 0.08 gm1 at tt, ss_cold and ff_cold), which the Miller compensation is sized for.

## 2 Failures met

### 2.1 Output pole too low in the first cut

The first output stage (48 uA, MOUTP 60u/0.6u, MOUTN 20u/0.6u, 2.5 pF of Miller capacitance) gave 7.1 MHz and 51 degrees at 10 pF in the first loop-gain run at tt. Its output gm was 1.0 mS, so the output pole sat near 13 MHz at 10 pF. The output devices were widened at L = 0.5 um (gm 2.05 mS at 75 uA), the Miller capacitance was cut to 2 x 0.83 pF, and the nulling resistors were lengthened to 8.4 kOhm to place a left-half-plane zero near 25 MHz. buf_loop then gave 67 degrees at 12 pF and 13 MHz at tt.

### 2.2 SRE injection lingering after the 0.25 V return

With k = 4 and 0.1 uA per SRE device at balance, the stand-in settling run at tt (PWL ramp through 1 kOhm, 10 pF) took 121 ns for the 0.25 V return against 58 ns with the injection devices removed. The SRE mirror diodes, idling at 0.1 uA in weak inversion, took about 50 ns to turn off after a return, so the injected current ran on past the target and the output undershot by 12 mV (0.25 V return) and 23 mV (1.25 V return). The mirror gain was lowered to k = 1 and the SRE devices were widened to carry 0.2 uA at balance, which speeds the recovery of the mirror nodes. The same stand-in run then gave 87 ns and 57 ns, and buf_settle with the integrator gives 98 ns and 54 ns at tt.

## 3 Open items

In the whole-circuit runs adc_func and adc_test at tt, the kit model of the rppd nulling resistor RZN prints that the voltage across it exceeds its vmax during the large returns. The resistor then runs outside its fitted range for a few nanoseconds. Its share in the settling is not yet known, and the corner runs have not looked at it.
