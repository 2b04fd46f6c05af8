# Whole-circuit benches

## 1 Design

The whole-circuit benches place the shared core (ramp_gen, five level shifters and the test_out switch) on a 10 pF bus with one column per level. Each column is fed from a pixel source through 2 kOhm with 1 pF of column line. The control logic runs in ngspice's d_cosim from a Verilator library with one sequencer and one counter per column. Every logic output passes a dac_bridge and a kit sg13g2_buf_1 before it reaches a level shifter, and every comparator output passes a kit sg13g2_buf_1 before its adc_bridge. The latched codes are read through dac_bridges into a behavioural node at 1 V per LSB.

## 2 Failures met

### 2.1 First operating point never converged

The first adc_inl run at tt spent over 18 minutes of CPU without finishing. Its log showed gmin stepping and source stepping failing, then a transient operating point, several times over. With the reset switch and the auto-zero switches open at time zero, ramp_int and the comparator gates have no DC path, and each event iteration of the XSPICE devices repeated the failed operating point. A 1 Tohm shunt on every node (.option rshunt=1e12, in harness.inc) gives those nodes a DC path. The operating point then converged by dynamic gmin stepping in the first iteration. A 10 pF node discharges through 1 Tohm in 10 s, far beyond any run.

### 2.2 Clock edges set the time step

A pulse clock with 1 ns edges gave 3,516 accepted time points in 1.5 us (23 a period) in a scratch copy of adc_inl, about 9 ms each, so one conversion would have taken about 400 s. Every edge of the pulse is a breakpoint, and the step restarts small after each one. The clock is now a 100 MHz sine through 50 Ohm into the bridge, which has no breakpoints, and every run caps the step at 2 ns so that each clock edge still reaches the bridge. The same copy then took 1,049 points in 1.5 us, and adc_inl finished in 151 s at tt.

### 2.3 Power-up current through the pixel source

The first adc_startup run at tt printed a peak of 65 uA from the test bus during the supply ramp. The pixel and test-bus sources stood at their full levels from time zero while vdd was still near 0 V, so the p+ diffusions of the multiplexer's PMOS devices were forward biased into an unpowered n-well. This was a fault of the bench, not of the multiplexer. The pixel and test-bus sources now rise with vdd, and the peak is 5.8 nA.
