# Ramp integrator design notes

## 1 Design

The integrator takes the 10 uA bench current into an hv NMOS diode (four 4/8 um units) and mirrors it into every bias of the shared ramp: 10 uA for the buffer (ib_buf), 2.5 uA for the column bias diode (vb_col, 2/4 um), 2.5 uA for the ramp diode, 2.5 uA for the cascode bias and 5 uA for the V0 reference. The ramp source is a 2/10 um hv PMOS below a 4/1 um cascode, which delivers 0.977 uA into C_int (four 40.8 um cap_cmim squares, about 10 pF, top plate on ramp_int). The reset switch is a 2/0.45 um hv NMOS across C_int, so each return keeps its charge inside the capacitor.

V0 is the source of a 40/1 um hv NMOS follower carrying 20 uA. Its gate reference is a diode of a quarter of its width, carrying 5 uA from its own 4/16 um PMOS mirror above 87 kOhm of rppd, so V0 tracks I x R with the body effect cancelled. The reference is filtered by 480 kOhm of rhigh and 2 pF before the follower gate.

## 2 Failures met

### 2.1 LSB 6.5 % high in the first cut

The first ramp diode (5.12/10 um, 2.56 times the source by area) gave 1.040 mV per count in a scratch transient at tt against 0.977 mV. Narrow-width effects and the drain voltage of the diode leg make the current ratio differ from the area ratio. The diode was widened to 5.45 um, which gave 0.979 mV per count in the same run. In the same run V0 was 0.483 V, and R0 was shortened from 176 um to 164 um, which gave 0.451 V.

### 2.2 Temporal noise over the stretch limit

The first integrator gave 0.518 LSB at tt and 0.551 LSB at ss_hot in adc_noise, against the specification's stretch limit of 0.35 LSB. The flicker of its small NMOS mirror devices (1/2 um) and of the 2/4 um PMOS that fed the V0 reference dominated. The NMOS chain was lengthened to 4/8 um units and the V0 reference was given its own 4/16 um diode and mirror (details in the noise notes). The ramp diode was trimmed to 5.28 um and R0 to 170 um to restore 0.977 mV per count and V0 = 0.45 V in the scratch transient. adc_noise then gave 0.302 LSB at tt and 0.339 LSB at ss_hot.
