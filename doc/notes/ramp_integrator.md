# Ramp integrator design notes

## 1 Design

The integrator takes the 10 uA bench current into an hv NMOS diode (four 4/8 um units) and mirrors it into every bias of the shared ramp: 10 uA for the buffer (ib_buf), 2.5 uA for the column bias diode (vb_col, 2/4 um), 2.5 uA for the ramp diode, 2.5 uA for the cascode bias and 5 uA for the V0 reference. The ramp source is a 2/10 um hv PMOS below a 4/1 um cascode, which delivers 0.977 uA into C_int (four 40.8 um cap_cmim squares, about 10 pF, top plate on ramp_int). The reset switch is a 2/0.45 um hv NMOS across C_int, so each return keeps its charge inside the capacitor.

V0 is the source of a 40/1 um hv NMOS follower carrying 20 uA. Its gate reference is a diode of a quarter of its width, carrying 5 uA from its own 4/16 um PMOS mirror above 87 kOhm of rppd, so V0 tracks I x R with the body effect cancelled. The reference is filtered by 480 kOhm of rhigh and 2 pF before the follower gate.

## 2 Failures met

### 2.1 LSB 6.5 % high in the first cut

The first ramp diode (5.12/10 um, 2.56 times the source by area) gave 1.040 mV per count in a scratch transient at tt against 0.977 mV. Narrow-width effects and the drain voltage of the diode leg make the current ratio differ from the area ratio. The diode was widened to 5.45 um, which gave 0.979 mV per count in the same run. In the same run V0 was 0.483 V, and R0 was shortened from 176 um to 164 um, which gave 0.451 V.

### 2.2 Temporal noise over the stretch limit

The first integrator gave 0.518 LSB at tt and 0.551 LSB at ss_hot in adc_noise, against the specification's stretch limit of 0.35 LSB. The flicker of its small NMOS mirror devices (1/2 um) and of the 2/4 um PMOS that fed the V0 reference dominated. The NMOS chain was lengthened to 4/8 um units and the V0 reference was given its own 4/16 um diode and mirror (details in the noise notes). The ramp diode was trimmed to 5.28 um and R0 to 170 um to restore 0.977 mV per count and V0 = 0.45 V in the scratch transient. adc_noise then gave 0.302 LSB at tt and 0.339 LSB at ss_hot.

### 2.3 A 60 MHz mode blamed on the V0 follower

buf_settle at ff_cold and ss_cold, run with trapezoidal integration at its 1 ns step, showed a mode near 60 MHz on ramp_int that did not decay (3.8 and 3.0 mV peak to peak 8 to 10 us into the long ramp). v0 moved with ramp_int, because C_int is a short at that frequency, so the V0 follower seen through C_int was the first suspect. It was tested with the impedance bench of the ramp buffer's notes (section 7) at ff_cold on the extracted buffer, with ideal elements added to copies of the deck, as listed below.

| change at ramp_int or v0 | least damping ratio | mode (MHz) |
|---|---|---|
| none | -0.011 | 63.6 |
| 100 pF from ramp_int to ground, so the buffer input is driven stiffly | -0.002 | 64.5 |
| 1 kOhm in series with the buffer input | -0.015 | 63.2 |
| 3 kOhm in series with the buffer input | -0.021 | 62.4 |
| 10 kOhm in series with the buffer input | -0.021 | 59.8 |
| 1 kOhm and 10 pF from v0 to ground | -0.004 | 64.2 |

The mode stays unstable with the buffer input driven stiffly, so its loop lies inside the buffer and not between the follower and the buffer. It is the flipped-voltage follower of each SRE half, and it was damped there (ramp buffer notes, section 5.9). The integrator was not changed, so the V0 follower's gate filter and its noise share of 0.08 LSB stand as they were.
