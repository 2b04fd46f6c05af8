# Converter model notes

## 1 Design

The model (kloramp/model.py) describes one conversion as the trip times of the column comparator on the reset and signal ramps, followed by the counter. Every time is taken from the int_rst edge that starts its ramp, as the transistor benches take it, so a trip time in clock periods is the count that the ramp carries before CDS.

The integrator starts from its reset level v0 at a start delay t_s and is charged by the source current I0 through its output conductance g. With slope = I0/C and droop = g/C its node follows

    v_int(t) = v0 + (slope / droop) (1 - exp(-droop (t - t_s)))

and the buffer puts it on the bus with its gain A, lag tau_b and offset V_b:

    v_bus(t) = V_b + A v_int(t - tau_b)

Auto-zero stores the bus level at the int_rst edge that ends PRE (128 counts), V_az. A column that steps by L above its reset level trips the comparator when the bus crosses V_az on the reset ramp and V_az + G L on the signal ramp, and comp_out follows after a delay. The preamp is taken as one pole of time constant tau_p, so a ramp of slope s at its input trips it tau_p plus V_x(L)/s after the crossing:

    t_trip = t_cross + tau_p + V_x(L) / s

V_x(L), the overdrive, is a quadratic in L. It holds the trip overdrive of the preamp, its systematic offset after auto-zero and the gain of the two coupling dividers, and s is the bus slope at the crossing, so the delay follows both the slope of the corner and the droop along the ramp. G is the gain of one column against the mean, drawn from the mismatch run.

The counter counts the periods begun before the trip, less one, because the trip reaches the counter two edges after the first edge that sees it and each window opens two periods after its ramp. The count of the reset window is at most 256, that of the signal window at most 1280. The code is the difference modulo 2048, clipped as the logic clips it. The model's counter is the reference of the logic testbench too.

## 2 Parameters from block runs

The model bench (kloramp/model_bench.py, bench model of the sign-off) runs four decks at the corner of the sign-off, side by side and each on one thread, through the sign-off's model header and cell netlist. The extracted ramp buffer stands in every deck that holds it.

| run | deck | parameters |
|---|---|---|
| ramp and comparators | benches/model_block.sp: the shared core and three columns at 0.20, 0.55 and 0.95 V on the 10 pF bus, controls from sources on the conversion schedule | slope, droop and start of each ramp from ramp_int, buffer gain from the ratio of the bus and ramp_int slopes, offset from the held levels, lag by a fit over the signal ramp, overdrive at four levels (the three reset trips and the three signal trips) |
| mismatch | benches/model_mismatch.sp: two comparators alone at 0.25 and 0.88 V, driven by a ramp of the corner's slope, six fixed seeds (11 to 16) with the kit's mismatch sections | sigma of the CDS trip difference at both levels, split into a column gain sigma and a delay sigma |
| noise | benches/adc_noise.sp | tau_p from the -3 dB point of the preamp gain, and the temporal noise by contributor |
| conversion | benches/adc_inl.sp | the transistor trip counts and codes that the model is held to |

The fit of the ramp skips the first 100 ns after each int_rst edge and the last 10 ns before the next, and the slope, droop and buffer terms come from the 1,280-count signal ramp. The pre and reset ramps take those and fit only their own start.

## 3 Figures

The model computes its transfer curve at 0.1 LSB input steps from 2 LSB below zero to 120 % of full scale, the code transitions, and the DNL and INL of every code against the end-point line through the first and last transition. A code that the curve never shows is placed at the end of the sweep, so a clipped curve shows in INL. The fixed-pattern noise is the spread of the fractional codes of 128 columns drawn with a fixed seed from the mismatch sigmas, at full scale and at mid-scale. The figures printed are listed below.

| figure | meaning |
|---|---|
| inl_lsb, dnl_lsb | largest INL and DNL over the codes (row model_inl) |
| missing_codes | codes 1 to 1023 that the curve never shows |
| trip_diff_lsb | largest difference between model and transistor trip counts, both ramps, five levels (project row trip_agreement) |
| inl_diff_lsb | largest difference between model and transistor end-point INL at the five levels (row model_agreement) |
| transistor_inl_lsb | the transistor INL of the same run |
| fpn_lsb, fpn_mid_lsb | fixed-pattern noise over 128 columns at full scale and mid-scale |
| noise_lsb and its parts | temporal noise after CDS, an estimate from .noise |
| lsb_mv, droop_pct, buffer_lag_ns, buffer_offset_mv, buffer_gain_error_ppm, band_time_ns, delay_reset_ns, delay_full_ns, gain_sigma_pct, delay_sigma_ns | the fitted parameters |

The quantised INL and DNL carry up to 0.1 LSB from the input grid, so a model with no error terms prints about 0.1 LSB. The figures at every corner are in the datasheet, section 4.6.

## 4 Planted fault

The circuit fault aimed at the model is tests/faults/column_test_select.patch. It wires the PMOS gate of the column's test-bus switch to sel_col_b in place of sel_tst_b, a one-word slip in spice/column.spice. In a normal conversion the test-bus switch then conducts through its PMOS, and the column step reaches the comparator divided by two switch resistances that change with the level. Patched copies gave the model INL and transistor INL below (`signoff sim signoff/kloramp.toml model` on each copy).

| slip | corner | model INL (LSB) | transistor INL (LSB) |
|---|---|---|---|
| test-bus switch PMOS on sel_col_b (the planted fault) | tt | 267 | 49.9 |
| test-bus switch PMOS on sel_col_b (the planted fault) | ss_cold | 291 | 70.4 |

A slip in the ramp source was tried first, as the plan had it, and none came near 1.5 LSB. The 2/10 um source device alone holds the output conductance low enough, so the cascode is a margin and not the whole linearity. Three slips were run through the model bench in patched copies, and the results are listed below.

| slip | corner | droop over the signal ramp | model INL (LSB) | transistor INL (LSB) |
|---|---|---|---|---|
| cascode gate on vss (no cascode bias) | tt | 0.23 % | 0.27 | 0.11 |
| cascode gate on vss (no cascode bias) | ss_hot | 0.22 % | 0.25 | 0.23 |
| cascode gate on ramp_int | tt | 0.26 % | 0.32 | 0.17 |
| cascode gate on ramp_int | ss_hot | 0.48 % | 0.55 | 0.35 |
| cascode gate on ramp_int | ss_cold | 0.44 % | 0.52 | 0.33 |
| column switch PMOS at 40 um in place of 0.4 um | ss_hot | 0.00 % | 1.24 | 1.43 |
| column switch PMOS at 40 um in place of 0.4 um | ss_cold | 0.00 % | 1.19 | 1.86 |

The model INL is quantised at 0.1 LSB input steps, so it reads about 0.1 LSB above the transistor INL of five levels when both are small. The 40 um column switch leaves the column unsettled only near the top of the range, between the block run's columns at 0.55 and 0.95 V, and the quadratic overdrive of the model follows it only in part. A column switch without any PMOS half left the column floating at the top of the range, and at ss_cold one block-run column never tripped, so the model bench stopped with an error. That slip was not used, because a fault that stops its bench is no catch.
