<!--
  ---------------------------------------------------------------------------
  model.md
  Converter model design notes
  ---------------------------------------------------------------------------
-->

# Converter model notes

## 1 Design

The model (kloramp/model.py) describes one conversion as the trip times of the column comparator on the reset and signal ramps, followed by the counter. Every time is taken from the int_rst edge that starts its ramp, as the transistor benches take it, so a trip time in clock periods is the count that the ramp carries before CDS.

The integrator starts from its reset level v0 at a start delay t_s and is charged by the source current I0 through its output conductance g. With slope = I0/C and droop = g/C its node follows

    v_int(t) = v0 + (slope / droop) (1 - exp(-droop (t - t_s)))

and the buffer puts it on the bus with its gain A, lag tau_b and offset V_b:

    v_bus(t) = V_b + A v_int(t - tau_b)

Auto-zero stores the bus level where az opens, two counts before the int_rst edge that ends PRE (126 counts into PRE, AZ_LEAD_COUNTS in model.py), V_az. A column that steps by L above its reset level trips the comparator when the bus crosses V_az on the reset ramp and V_az + G L on the signal ramp, and comp_out follows after a delay. The preamp is taken as one pole of time constant tau_p, so a ramp of slope s at its input trips it tau_p plus V_x(L)/s after the crossing:

    t_trip = t_cross + tau_p + V_x(L) / s

V_x(L), the overdrive, is a quadratic in L. It holds the trip overdrive of the preamp, its systematic offset after auto-zero and the gain of the two coupling dividers, and s is the bus slope at the crossing, so the delay follows both the slope of the corner and the droop along the ramp.

The counter counts the periods begun before the trip plus a logic skew, less one, because the trip reaches the counter two edges after the first edge that sees it and each window opens two periods after its ramp. The skew is the time from comp_out to the first synchroniser stage less the time from the int_rst register to the int_rst node. The count of the reset window is at most 256, that of the signal window at most 1280. The code is the difference modulo 2048, clipped as the logic clips it. The model's counter is the reference of the logic testbench too, which drives its trips with the design skew of 0.3 ns.

Temporal noise enters as a normal draw on each trip time, of sigma noise_lsb / sqrt(2) clock periods, so the CDS difference of the two trips carries the rms of the noise estimate. Draws come from a seeded generator.

## 2 Transfer, range and linearity

The code changes where the continuous signal count, (t_sig + skew) / T, passes the reset count plus the code. Every transition of codes 1 to 1023 is solved for on that function. A grid of 4,097 inputs from 16 LSB below the reset level to 1,280 LSB above it brackets the first input at which the count passes each target, and 64 bisections close each bracket to the float resolution. The transitions therefore carry no grid error, and a test holds them to an LSB of 0.9813719 mV, which no grid divides. The sampled code curve is kept for the plots only.

The range is printed apart from the linearity. The codes reached run from the code below the first transition reached to the code of the last, and a missing code is one inside that range whose width is zero. DNL and INL are taken over the codes reached against the end-point line through their first and last transitions, so a column of low gain shows as a short range with a straight line and not as INL.

The noisy transfer is a code-density run: 256 inputs per LSB spread evenly over the same sweep, each converted once with its own noise draws (seed 1), and each transition placed after the inputs that read below it. Noise alone leaves the expected DNL of a code-density run unchanged, so the noisy DNL and INL show the spread of one such run of that length.

Beside its own figures the model prints those of two wrong models. The ideal converter has the same LSB, counter, skew and noise, three straight ramps from the reset ramp's start level, and a comparator that trips on the crossing. Its INL and DNL are zero, its trip counts miss the transistors' by the comparator delay and the buffer lag (about 5 LSB), and its INL agreement is the transistor INL itself. The constant-delay model keeps every fitted term except the level dependence of the delay: its comparator trips after the reset trip's delay at every column step. A row that a wrong model also meets says nothing of the term that it lacks.

The model's code at a level, which the INL agreement uses, is the continuous signal count less the reset count. Its integer crossings are the exact transitions, so the INL over every code and the agreement at the five levels come from one function.

## 3 Parameters from block runs

Two command benches fit the model at the corner of the sign-off, through the sign-off's model header and cell netlist. A command bench has one core, so each runs its decks one after another, each on one thread. The decks are listed below.

| deck | content | gives | run by |
|---|---|---|---|
| benches/model_block.sp | the shared core and four columns on the 10 pF bus, controls from sources on the conversion schedule with az falling two counts before PRE ends | slope, droop and start of each ramp from ramp_int, buffer gain, lag and offset, the comparator delay at each trip | model, adc_inl |
| benches/model_band.sp | the comparator alone at its balance point, held by the auto-zero switch search that the noise deck uses (benches/comparator_hold.inc), one AC sweep | tau_p from the -3 dB point of the preamp gain | model, adc_inl |
| benches/adc_noise.sp | the .noise runs of the noise notes | temporal noise by contributor | model |
| benches/adc_inl.sp | five columns converting 0.04, 0.25, 0.46, 0.67 and 0.88 V with the control logic | the transistor INL, trip counts and latched codes that the model is held to, and the logic skew | adc_inl |

The four block columns step by shares of the corner's design full scale, 1,024 LSB of 0.977 mV (tt), 0.888 mV (slow capacitor corner) or 1.085 mV (fast). The delay fit takes 0.20, 0.55 and 0.96 of it (0.20, 0.55 and 0.96 V at tt, up to 1.067 V at the fast corners and 0.873 V at the slow ones), and the column at 0.76 is held out. The bench reads the capacitor corner from SIGNOFF_CAP and sets the steps as deck parameters. A 0.96 level converts at every corner, so the delay law is never extrapolated past the last code.

The fit of the ramp skips the first 100 ns after each int_rst edge and the last 10 ns before the next, and the slope, droop and buffer terms come from the 1,280-count signal ramp. The pre and reset ramps take those and fit only their own start. The bench checks that az falls within 3 ns of 126 counts into PRE.

Each comparator delay is the trip of comp_out less the model's own crossing of the trip level, V_az on the reset ramp and V_az + L on the signal ramp, so the fitted law and the model's ramps share one reference. The quadratic overdrive is fitted to the four reset trips and the three fitted signal trips. The held-out column is then predicted by that law, and the difference from its simulated delay is printed as delay_holdout_ns (project rows delay_holdout and model_delay_holdout, 0.2 ns, every corner). Both benches fit the delay at the normal slope only.

The logic skew is fitted in adc_inl alone, to the latched codes of its conversion. Each count steps where a trip plus the skew crosses a clock edge, so the five codes stay constant between the marks that their ten trips set within one period. The skew is the middle of the widest interval that repeats the most codes, and the bench prints the width of that interval and the number of codes matched. The model bench uses the design skew of 0.3 ns, which moves no INL.

## 4 Fixed-pattern noise

The fixed-pattern noise comes from its own command bench (kloramp/model_fpn.py, bench model_fpn), which runs at tt in CI, so the model's planted fault does not rerun it, and at every corner in a recorded run (`make model-fpn-record`, doc/runs/model_fpn.md). It runs benches/model_mismatch.sp at 30 fixed seeds (201 to 230) with the kit's mismatch sections, at most as many at a time as it has cores. Each run holds one column (spice/column.spice: both multiplexer switches and the comparator with its coupling capacitors) and its kit buffer load, and converts dark, 0.46 and 0.96 of the corner's design full scale above a 1.2 V reset level in three conversions on the design schedule. The ramp is a source with the corner's design slope and start level (0.977, 0.888 or 1.085 mV per count from 0.45, 0.50 or 0.40 V) through 200 Ohm onto 10 pF, so every sample sees the same bus and only the column differs. The bias diode that stands for the row's vb_col keeps its nominal device (mm_ok=0), because the whole row shares it. The LSB of each fit is the slope of the deck's own ramp over the first signal ramp, times 10 ns.

Each sample's code at a level is its signal trip less its reset trip, in clock periods after each ramp's start. A line through its three codes gives the column's offset after CDS (LSB) and its gain, and the gain error is taken against the mean gain of the samples. The offset and gain sigmas are printed with their 95 % confidence bounds from the chi-square law of the sample variance, and never clipped. The FPN at dark and at full scale (code 1023) is the spread over 128 columns drawn with a fixed seed from the two sigmas and their correlation, and the spread of the 30 samples' own lines at code 1023 is printed with its bounds. A column that misses a trip is counted in failed_columns (project row fpn_columns, 0 at tt) and left out of the statistics.

One run takes about 20 s of CPU at tt (28,000 time points), and the bench took 10.6 to 11.7 CPU-minutes at tt.

## 5 What the model leaves out

The model describes one column on an ideal, lumped bus. It leaves out the effects below.

| effect | why it is left out, and what bounds it |
|---|---|
| RC of the ramp bus across 128 columns | the benches load the buffer with 10 pF as one node, so the lag of a far column's ramp, which grows along the row, is not modelled. It is common to both ramps of one column and cancels in CDS to first order, but it adds a term that depends on the column's position |
| comparator kickback onto the bus | each trip injects charge on the shared ramp, and 127 tripping columns moved a victim's code by 0.007 LSB in a run outside the sign-off |
| supply ripple and bias noise common to a row | a 10 mV, 1 MHz ripple on vdd moved codes by up to 0.37 LSB at tt in a run outside the sign-off, an error common to the row |
| noise shape and correlation | temporal noise is one rms from .noise, an estimate, drawn independently on the two trips. Flicker that is correlated between the reset and signal trips, and the ramp-path noise that is common to every column of a row, are not told apart |
| column mismatch away from tt, and mismatch of the ramp path | the sign-off runs the FPN bench at tt only (the other corners are a recorded run, section 8.2), and its ramp is a source, so mismatch of the buffer and integrator, common to a row, is not in it |
| settling of the pixel source | the column step is taken as settled at the trip, as the block run's columns are through 2 kOhm and 1 pF, and a slower pixel source is outside the model |
| the logic | the counter is ideal apart from the fitted skew, with no metastability in the synchroniser and no clock jitter |
| quadratic overdrive above 0.96 of full scale | the overdrive is fitted at the reset level and at 0.20, 0.55 and 0.96 of the corner's design full scale, and checked at 0.76. The last codes, above 0.96, and the sweep up to 1,280 LSB are extrapolated |

## 6 Figures

The model bench prints the figures below. Those with the prefix ideal_ come from the ideal converter of section 2.

| figure | meaning |
|---|---|
| inl_lsb, dnl_lsb | largest exact INL and DNL over the codes reached (row model_inl on INL) |
| code_low, code_high, missing_codes, full_scale_mv | the range: lowest and highest code reached, codes missing inside it, and the input at the last transition reached |
| inl_noisy_lsb, dnl_noisy_lsb, missing_noisy_codes | the same from the noisy code-density run |
| noise_lsb and its contributors | temporal noise after CDS, an estimate from .noise (row noise, stretch) |
| delay_holdout_ns, delay_holdout_error_ns, holdout_step_v | the fitted delay law against the held-out block column, unsigned and signed, and its step (project row model_delay_holdout) |
| lsb_mv, droop_pct, buffer_lag_ns, buffer_offset_mv, buffer_gain_error_ppm, band_time_ns, delay_reset_ns, delay_full_ns | the fitted ramp and comparator |

The adc_inl bench prints the figures below. Those with the prefix ideal_ or constant_ come from the two wrong models of section 2.

| figure | meaning |
|---|---|
| inl_lsb | transistor INL after CDS against the end-point line at the five levels (row inl) |
| code_error_lsb | largest distance between a latched code and the code from trip times (project row code_agreement) |
| full_scale_v, frac_code0 to 4, code0 to 4 | the swing of 1,024 LSB from the end-point slope, and each column's fractional and latched code |
| trip_diff_lsb | largest difference between model and transistor trip counts, both ramps, five levels (project row trip_agreement) |
| code_diff_lsb | largest difference between model and transistor fractional codes after CDS, five levels (project row fraction_agreement, 0.05 LSB) |
| inl_diff_lsb | largest difference between model and transistor end-point INL, five levels (row model_agreement) |
| ideal_ and constant_ trip_diff_lsb, code_diff_lsb, inl_diff_lsb | the same three figures for each wrong model |
| ideal_ and constant_ meets_trip_row, meets_code_row, meets_inl_row | 1 where that wrong model also meets the row, read from the row's limit in the configuration, else 0 |
| delay_holdout_ns and the fitted ramp and comparator | as in the model bench, from the same block decks (project row delay_holdout) |
| logic_skew_ns, logic_skew_window_ns, skew_codes_matched | the fitted skew, the width of its interval and the codes it repeats |

The FPN bench prints the figures below.

| figure | meaning |
|---|---|
| failed_columns, columns_converted | samples that missed a trip, and those that converted all three levels |
| offset_sigma_lsb (low, high) | offset after CDS, sigma and its 95 % bounds |
| gain_sigma_pct (low, high) | gain error, sigma and its 95 % bounds |
| offset_gain_correlation, column_gain, fit_residual_lsb | correlation of the two, mean gain, and the largest rms residual of a column's line |
| fpn_dark_lsb, fpn_full_lsb | spread over 128 drawn columns at dark and at code 1023 |
| fpn_full_sigma_lsb (low, high) | spread of the 30 samples at code 1023, with its 95 % bounds |

## 7 Unit tests against wrong models

The model's unit tests (tests/test_model.py, test_model_bench.py, test_model_inl.py and test_model_fpn.py) hold its terms on converters whose three ramps differ in start level, start delay, slope, lag and offset, and whose comparator delay grows with the column step, against answers worked by hand. The delay law is checked between its fit points to 1e-11 s with bus slopes that differ between the reset and signal ramps, the reset and signal trips each to 1e-15 s, the auto-zero level from the pre ramp, the bus slope with gain, droop and lag, and the FPN LSB from the slope of the deck's own ramp.

Each of the six wrong models below was applied to a scratch copy of kloramp/ and tests/, not committed, and the four test files were run on it. The tests that failed are listed below.

| wrong model | tests that fail |
|---|---|
| linear overdrive fit in place of the quadratic | test_model_from_fit_follows_a_quadratic_delay, test_quadratic_delay_between_its_points, test_held_out_delay_error_has_its_sign |
| reset-trip delay taken at the signal step | test_reset_trip_on_the_reset_ramp_with_the_reset_delay, test_fractional_code_of_distinct_ramps, test_constant_delay_model_holds_the_reset_delay, test_wrong_models_fail_the_code_row_and_pass_the_inl_row |
| reset and signal ramps swapped | test_reset_trip_on_the_reset_ramp_with_the_reset_delay, test_signal_trip_on_the_signal_ramp_with_the_signal_delay, test_fractional_code_of_distinct_ramps, test_constant_delay_model_holds_the_reset_delay, test_delay_follows_the_bus_slope_at_each_crossing |
| pre and reset ramps swapped | test_auto_zero_stores_the_pre_ramp_two_counts_before_its_end and the five tests of the row above |
| bus slope without the buffer gain | test_bus_slope_carries_gain_droop_and_lag |
| FPN LSB doubled | test_lsb_taken_from_the_deck_ramp (both corners), test_column_gain_is_one_on_the_deck_lsb |

Every one of the six is caught, so none stands as a miss. The bus-slope case is caught by one test alone.

## 8 Results

### 8.1 Agreement with the transistors at every corner

The runs of this section were made on the design before the comparator's T switches, the buffer's follower-loop capacitors and the 128-column row-line loads were added, with the comparator held for the small-signal runs by its own weakly closed switches. The datasheet, section 4.6, gives the same figures from the clean-clone run of the present design.

The figures below come from one run of the adc_inl bench at each corner (`signoff sim signoff/kloramp.toml adc_inl --corner C --out build/sim/inl2_C`), with the ramp buffer and the comparator extracted, the kit buffers from the kit's layout and the integrator, the level shifters and the test switches on their schematics. The co-simulation library of these runs was built from the control logic with az falling two counts before the end of PRE, to match the block decks. Each agreement figure is given for the fitted model, the ideal converter and the constant-delay model of section 2, in that order.

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| trip counts, model / ideal / constant (LSB) | 0.054 / 5.195 / 0.091 | 0.079 / 6.935 / 0.228 | 0.017 / 5.313 / 0.130 | 0.147 / 3.513 / 0.270 | 0.166 / 4.978 / 0.609 |
| fractional codes, model / ideal / constant (LSB) | 0.011 / 0.129 / 0.134 | 0.012 / 0.142 / 0.149 | 0.016 / 0.122 / 0.131 | 0.006 / 0.124 / 0.128 | 0.012 / 0.452 / 0.454 |
| INL, model / ideal / constant (LSB) | 0.007 / 0.026 / 0.026 | 0.006 / 0.029 / 0.031 | 0.008 / 0.026 / 0.027 | 0.006 / 0.023 / 0.024 | 0.011 / 0.054 / 0.054 |
| wrong models that meet the code row | none | none | none | none | none |
| transistor INL, five levels (LSB) | 0.026 | 0.029 | 0.026 | 0.023 | 0.054 |
| held-out delay, predicted less simulated (ns) | -0.006 | -0.016 | -0.044 | -0.019 | -0.032 |
| held-out step (V) | 0.7603 | 0.6911 | 0.6911 | 0.8444 | 0.8444 |
| full scale (V) | 0.9965 | 0.8985 | 0.9083 | 1.1167 | 1.1036 |
| latched against trip-time code (LSB) | 0.54 | 0.89 | 0.38 | 0.73 | 0.86 |
| logic skew (ns) | 1.60 | 1.48 | 1.93 | 3.53 | 0.93 |
| latched codes repeated by the skew | 5 | 5 | 5 | 5 | 5 |

The code row of 0.05 LSB rejects both wrong models at every corner, by a factor of 2.4 or more, and the fitted model meets it with at least 0.034 LSB to spare. The trip-count row cannot see the level-dependent delay (the constant-delay model meets it at every corner), and the INL row cannot tell either wrong model from the fitted one, as the flags of the bench print. The held-out delay lies within 0.044 ns of the fitted law. The latched codes against the trip-time codes is a quantisation figure, which stays below one LSB by construction of the counter.

The adc_inl bench took 368 to 426 s of CPU (374 s at tt and 368 s at ss_cold, /usr/bin/time on the whole `signoff sim`), of which the conversion deck took 259 to 316 s (its own rusage) and the block and band decks the rest.

### 8.2 Model at every corner

The figures below come from one run of the model bench at each corner (`signoff sim signoff/kloramp.toml model --corner C --out build/sim/model_C`), on the same netlists as section 8.1. The temporal noise is an estimate from .noise (noise notes). The ideal converter's INL and DNL are below 1e-12 LSB at every corner.

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| INL over the codes reached (LSB) | 0.0267 | 0.0265 | 0.0208 | 0.0295 | 0.0735 |
| DNL over the codes reached (LSB) | 0.00010 | 0.00010 | 0.00008 | 0.00012 | 0.00029 |
| INL / DNL with temporal noise (LSB) | 0.134 / 0.137 | 0.142 / 0.164 | 0.111 / 0.102 | 0.098 / 0.105 | 0.174 / 0.152 |
| codes reached, missing codes | 0 to 1023, 0 | 0 to 1023, 0 | 0 to 1023, 0 | 0 to 1023, 0 | 0 to 1023, 0 |
| input at the last transition (mV) | 995 | 898 | 907 | 1115 | 1102 |
| temporal noise after CDS, estimate from .noise (LSB rms) | 0.240 | 0.269 | 0.232 | 0.216 | 0.251 |
| of which held kT/C of C_int (LSB rms) | 0.0295 | 0.0341 | 0.0284 | 0.0255 | 0.0307 |
| of which V0 path (LSB rms) | 0.086 | 0.100 | 0.083 | 0.075 | 0.090 |
| worst code of the noise | 1023 | 1023 | 1023 | 1023 | 1023 |
| held-out delay (ns) | 0.006 | 0.016 | 0.044 | 0.019 | 0.032 |
| LSB (mV) | 0.9730 | 0.8773 | 0.8869 | 1.0903 | 1.0772 |
| buffer lag (ns) | 10.7 | 13.9 | 10.9 | 8.3 | 11.1 |
| preamp time constant (ns) | 45.1 | 56.8 | 44.7 | 35.9 | 45.0 |
| delay at the reset trip / full scale (ns) | 51.5 / 49.8 | 70.1 / 68.5 | 53.1 / 51.6 | 36.6 / 34.6 | 51.4 / 44.9 |

The noise figures are lower than those of the earlier estimate (0.249 LSB at tt, 0.277 at ss_hot) although the held kT/C of C_int now adds 0.026 to 0.034 LSB, because the worst code is now the last code, 1023, and not 1152, and the ramp source term grows with the code. The model bench took 174 s of CPU at tt and 228 to 246 s at the other corners (/usr/bin/time on the whole `signoff sim`, 239 s at ss_cold), against 5.5 to 7.2 minutes before it lost the conversion deck.

### 8.3 Fixed-pattern noise

The record doc/runs/model_fpn.md was made again on the design with the T switches, and gives 0.104 to 0.123 LSB at code 1023 over the corners (gain sigma 0.011 to 0.013 %). The figures below are those of the comparator before the T switches.

The FPN bench was run by `make model-fpn-record` (build/model_fpn/C), which writes doc/runs/model_fpn.md, with the extracted comparator, the test switches on their schematics and the kit buffer from the kit's layout. Each corner converts on its own design ramp, with the shared bias diode nominal. Every one of the 30 samples converted its three levels at tt. The figures at tt are listed below, and the record holds every corner that was run.

| figure | sigma | 95 % bounds |
|---|---|---|
| offset after CDS (LSB) | 0.00130 | 0.00104 to 0.00175 |
| gain error (%) | 0.00635 | 0.00505 to 0.00853 |
| spread of the 30 samples at code 1023 (LSB) | 0.065 | 0.052 to 0.088 |

The 128 drawn columns give 0.0012 LSB of FPN at dark and 0.057 LSB at code 1023. The mean column gain is 1.000 codes per LSB of the deck's ramp (0.977 mV), the offset and gain errors correlate by 0.33, and no column's line leaves its three codes by more than 0.0045 LSB. The offset after CDS is almost nothing because auto-zero stores the comparator's offset and both trips see it, so the column FPN grows with the signal through the gain error alone.

At the other corners the FPN at code 1023 is 0.052 to 0.062 LSB, except ff_hot, where the gain sigma triples to 0.020 %, the columns' lines bend by up to 0.054 LSB and the FPN at code 1023 is 0.181 LSB (0.160 to 0.270 for the samples' own spread). That is the corner at which the open auto-zero switch leaks most, a droop of the column gate that grows with the level and the time, but these runs do not separate that term from others. The five corners took about 4,300 s of CPU in all, about 850 s each.

Before this change each sample had its own bias diode, which varied each column's bias current as the shared row diode never does, the top level was 0.88 V with the line extrapolated to code 1023, and every corner ran the typical ramp. That bench gave a gain sigma of 0.0112 % and 0.100 LSB of FPN at code 1023 at tt, and 0.295 LSB at ff_hot. The runs here do not separate the share of each change.

### 8.4 Planted fault

The circuit fault aimed at the model is tests/faults/column_test_select.patch, a one-word slip in spice/column.spice that wires the PMOS gate of the column's test-bus switch to sel_col_b in place of sel_tst_b. In a normal conversion that PMOS conducts and pulls the column input towards test_bus, held at the reset level. Its source is the column side, so its conductance grows with the column step, and the divider that it forms with the column switch compresses the top of the range. The model sees it through the quadratic overdrive of its block fit, and it is aimed at row model_inl, so its run is the model bench alone (block, band and noise decks). A patched copy of the project was run through the model bench at every corner (`signoff sim signoff/kloramp.toml model --corner C` in the copy), with the buffer and the comparator extracted. The figures are given below.

| corner | model INL over the codes reached (LSB) | codes reached | missing codes | held-out delay (ns) | model INL, clean design (LSB) |
|---|---|---|---|---|---|
| tt | 109.7 | 0 to 780 | 0 | 57.9 | 0.027 |
| ss_hot | 110.0 | 0 to 744 | 0 | 59.8 | 0.027 |
| ss_cold | 132.7 | 0 to 733 | 0 | 58.5 | 0.021 |
| ff_cold | 109.8 | 0 to 775 | 0 | 69.0 | 0.029 |
| ff_hot | 96.3 | 0 to 785 | 0 | 57.5 | 0.073 |

The fault is weakest at ff_hot, where the model INL is still 64 times the 1.5 LSB limit of row model_inl. The catch comes from the bend of the transfer and not from range, because INL is taken over the codes reached and none is missing inside them. The held-out delay misses its own row too (57 to 69 ns against 0.2 ns). Each run took 198 to 227 s of CPU.

## 9 Failures met

### 9.1 INL and DNL of the input grid

The first model placed each transition at the first step of a 0.1 LSB input grid that reached the code, so its INL read 0.085 LSB at tt and its DNL 0.0999 at every corner, both the grid. Solved exactly, the same model gives 0.0093 LSB of INL and below 1e-4 LSB of DNL at tt. The transitions are now solved on the continuous count (section 2).

### 9.2 INL that was lost range

Codes that the sweep never reached were placed at the end of the sweep, so a column of low gain printed its missing codes as INL, and the planted fault was caught by lost range alone. Range and INL are now printed apart (section 2).

### 9.3 A delay sigma clipped to zero

Six samples of two comparators alone, one per level, gave a delay variance as the difference of two variances. It came out negative at tt and was clipped to zero at every corner, so FPN was zero at dark by construction. The FPN bench now fits each of 30 columns at three levels, and no sigma is clipped (section 4).

### 9.4 Floating gates at the operating point

The first FPN deck held az low until the first conversion began, so the coupled comparator gates had no DC path at the operating point. ngspice failed gmin and source stepping and fell back to a transient operating point. az is now held from time zero, as in the conversion schedule's reset phase.

### 9.5 Noise run with the extracted comparator

Once the comparator took its layout key, the model bench stopped at its noise run, because benches/adc_noise.sp wrote the noise of the comparator's auto-zero switches under their schematic names (xcmp.xmz1, xcmp.xmz2), which the extraction renames. The noise deck now leaves those parts out, and the bench runs on the drawn comparator at tt, ss_hot, ff_cold and ff_hot. At ss_cold the noise run's own check of the operating point still stops it, with a comparator gate 1.22 mV from its drain against the check's limit, so the model has no figure on the drawn comparator there. The check and its limit belong to the noise deck. Once the hold search halved its last step (noise notes, section 1.2), the model bench ran at ss_cold on the drawn comparator too (section 8.2).

### 9.6 A code offset at the lowest level that no model carried

At ss_cold the fitted, constant-delay and ideal models all missed the transistor codes after CDS by about 0.04 LSB at the 0.04 V level, so the code row could not tell a correct model from a wrong one there. The first runs of the new adc_inl bench showed the same term at both corners that were run: the three models were off by +0.040 to +0.043 LSB at 0.04 V at ss_cold and by -0.035 LSB at tt, and the fitted model by -0.037 to -0.048 LSB at every level at tt (code_diff_lsb 0.0479 at tt and 0.0404 at ss_cold, against the 0.05 LSB row). The ramp of the block run left no residual above 1 uV against the fitted ramp over any 250 ns of any ramp at ss_cold, so the ramp was not the cause. The cause was the integration of benches/adc_inl.sp, which ran at the simulator's default tolerance, while the block decks that the model is fitted from run gear at reltol 1e-4. Around each trip the conversion deck took steps of about 1 ns across the comp_out edge, against 0.1 to 0.3 ns in the block deck. The same deck, rerun with gear and reltol 1e-4 at tt and at ss_cold, moved every fractional code by -0.036 LSB at tt and by +0.024 to +0.045 LSB at ss_cold, and the fitted model then agreed within 0.011 and 0.016 LSB, with the wrong models at 0.129 to 0.134 and 0.122 to 0.131 LSB (runs build/sim/rel_tt and rel_ss_cold, plain ngspice on the decks that signoff wrote for build/sim/inl1_tt and inl1_ss_cold). adc_inl.sp now integrates as the block decks do. Its conversion took 260 s of CPU at tt against 209 s before.
