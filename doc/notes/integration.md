# Whole-circuit benches

## 1 Design

The whole-circuit benches place the shared core (ramp_gen, five level shifters and the test_out switch) on a 10 pF bus with one column per level. Each column is fed from a pixel source through 2 kOhm with 1 pF of column line. The control logic runs in ngspice's d_cosim from a Verilator library with one sequencer and one counter per column. Every logic output passes a dac_bridge and a kit sg13g2_buf_1 before it reaches a level shifter, and every comparator output passes a kit sg13g2_buf_1 before its adc_bridge. The latched codes are read through dac_bridges into a behavioural node at 1 V per LSB.

## 2 Failures met

### 2.1 First operating point never converged

The first adc_inl run at tt spent over 18 minutes of CPU without finishing. Its log showed gmin stepping and source stepping failing, then a transient operating point, several times over. With the reset switch and the auto-zero switches open at time zero, ramp_int and the comparator gates have no DC path, and each event iteration of the XSPICE devices repeated the failed operating point. A 1 Tohm shunt on every node (.option rshunt=1e12, in harness.inc) gives those nodes a DC path. The operating point then converged by dynamic gmin stepping in the first iteration. A 10 pF node discharges through 1 Tohm in 10 s, far beyond any run.

A shunt of 1 Tohm puts about 1 pA on a comparator gate at 1 V, several times the 0.24 pA that the auto-zero switches may leak. It was removed first, and the operating point of adc_func at tt then failed gmin and source stepping, singular at the comparator's second-stage node x. Ramping the supplies from zero solved the operating point but left the first conversion 60 LSB off in adc_test, because the V0 reference filter had not settled. 300 Tohm failed at tt and 100 Tohm at ff_hot (scratch runs of the adc_func deck for 1 us at each corner), so the shunt is now 10 Tohm. Both gates leak through it alike, so g1 - g2 decays with a time constant of about 2 s and moves by at most 6 uV over a 10-bit conversion. comp_leak and switch_leak, which hold the leakage rows, use no shunt.

### 2.2 Clock edges set the time step

A pulse clock with 1 ns edges gave 3,516 accepted time points in 1.5 us (23 a period) in a scratch copy of adc_inl, about 9 ms each, so one conversion would have taken about 400 s. Every edge of the pulse is a breakpoint, and the step restarts small after each one. The clock is now a 100 MHz sine through 50 Ohm into the bridge, which has no breakpoints, and every run caps the step at 2 ns so that each clock edge still reaches the bridge. The same copy then took 1,049 points in 1.5 us, and adc_inl finished in 151 s at tt.

### 2.3 Power-up current through the pixel source

The first adc_startup run at tt printed a peak of 65 uA from the test bus during the supply ramp. The pixel and test-bus sources stood at their full levels from time zero while vdd was still near 0 V, so the p+ diffusions of the multiplexer's PMOS devices were forward biased into an unpowered n-well. This was a fault of the bench, not of the multiplexer. The pixel and test-bus sources now rise with vdd, and the peak is 5.8 nA.

### 2.4 Auto-zero opening after the ramp turned at the far column

With every row line loaded by the 128-column estimate (spice/kloramp.spice, 2.7 pF and 1.5 kOhm for az_h), adc_startup at ss_hot gave az_h at the far column falling from 90 % to 10 % of vdd in 32 ns, and passing a tenth of vdd 5.9 ns after the bus had turned 0.1 mV at the end of PRE, although az now falls two counts before int_rst rises. The level shifter's hv NMOS pull-downs were doubled (20/0.45 um, four fingers), and the same run gave the margin as 11.4 ns. Row az_far_margin holds it at every corner.

### 2.5 Test-bus current at power-up with loaded select lines

With the row-line estimates and the wider pull-downs, adc_startup's peak test-bus current during the supply ramp rose from 0.006 uA to 0.80 uA at ff_hot, against the project's 1 uA, and stayed near 0.005 uA at the other corners (clean-clone CI run). The likely cause is the 1 pF of sel_tst_b at the level shifter's output, which holds that line low while vdd ramps up, so the test switch's PMOS conducts until the shifter's weak PMOS load has charged it. That cause was not simulated apart. The row is met, with little margin at ff_hot, and a power-up pull-up of the select lines that does not rest on the shifter's cross-coupled load would be the fix.

