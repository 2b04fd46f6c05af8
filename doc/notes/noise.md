<!--
  ---------------------------------------------------------------------------
  noise.md
  Temporal noise estimate of the converter
  ---------------------------------------------------------------------------
-->

# Temporal noise

## 1 Method

ngspice has no periodic noise analysis, and its devices are silent in a transient run. The temporal noise is therefore an estimate built from .noise runs at fixed operating points, with the sampling of the conversion applied in the post script. The deck benches/adc_noise.sp holds four circuits, each run at the corner's models, supplies and temperature. It is run by the model bench (kloramp/model_bench.py), which prints the estimate as noise_lsb, and no other bench runs it.

The circuits and what each one gives are listed below.

| circuit | operating point | output | gives |
|---|---|---|---|
| integrator and buffer, 10 pF bus | reset closed | v(ramp) | V0 path and buffer at the ramp bus |
| buffer alone, silent 100 Ohm drive, ideal bias sink, 10 pF | input at 0.45 V | v(buf_out) | buffer alone |
| integrator, ramp_int tied to v0 by a 0 V source | reset open | current of that source | ramp source current |
| comparator, silent 2 kOhm and 200 Ohm drives | preamp at balance, gates held by the auto-zero switches | v(d1) | preamp noise and gain from the ramp input |

The first circuit also runs a 3 us transient with the reset released at 1 us. A line fitted to the ramp from 0.3 us to 1.5 us after the release gives the slope, and the LSB is the slope times 10 ns, so it follows the corner. The same run gives the source current I, and C_int = I / slope is printed as a check.

### 1.1 Sampling

Each trip samples the ramp, and the count is the difference of the two trip times. Auto-zero opens two counts before PRE ends, so the reset trip falls 126 counts after the start of its ramp and the signal trip 126 + D counts after the start of the signal ramp, which begins 296 counts later (schedule of the conversion logic, section 3). A noise n(t) present at both trips therefore enters as n(t2) - n(t1) with t2 - t1 = (296 + D) x 10 ns, which runs from 2.96 us to 13.19 us as D runs from code 0 to code 1023. Its variance is the integral of S(f) |1 - exp(-j 2 pi f dt)|^2 = 4 S(f) sin^2(pi f dt), with S one-sided. This is applied to the V0 path, the buffer and the comparator. The V0 path is the ramp-bus noise less the buffer alone and less the reset switch's part, after the weighting.

The reset switch is treated apart. When it opens it leaves kT/C on C_int, and that charge stays through the whole ramp, so it is a step that the comparator's band does not filter. The ramp spectrum, taken with the switch closed, shows it as wideband noise of about 10 MHz, and the band weighting used to cut it to 0.011 LSB at tt where the held value is 0.030 LSB. The estimate now removes the switch's part from the V0 path and adds the held value of two independent resets, sqrt(2 k T / C_int) in LSB (noise_reset_lsb). C_int is I / slope from the transient of the same deck, and T is the corner's temperature.

The ramp source noise is a current that C_int integrates. The count error is the charge difference of the two ramps divided by the charge of one count, I x 10 ns, so C_int cancels. The reset ramp integrates from 0 to t1 = 1.28 us and the signal ramp from s = 2.96 us to s + t2, with t2 = 1.28 us + D x 10 ns. Their charge difference has the transfer

    H(f) = [exp(j w s) (exp(j w t2) - 1) - (exp(j w t1) - 1)] / (j w),   w = 2 pi f

For white current noise of one-sided density S_i the two windows do not overlap, and Parseval's theorem on the two-sided density S_i / 2 gives

    var(Q) = (S_i / 2) (t1 + t2)

which is S_i t / (2 C^2) in volts for one ramp of length t. For flicker noise the two ramps are correlated, and at low frequency H tends to t2 - t1. Slow current noise is therefore a noise of the ramp slope, and it grows with the code.

### 1.2 Comparator

During the ramps the auto-zero switches are open and the preamp gates float on their input capacitors, which has no DC solution. The testbench therefore holds auto-zero open (az_h at 0 V, the clamps of the T switches on, as in a conversion) and ties each gate to its own drain through a silent 10 Gohm resistor (benches/comparator_hold.inc). The hold loop closes near 2 kHz, below the CDS band and far below the preamp's band, and the post script refuses a gain that is not within 10 % of its peak at 0.1 / 14.48 us, so the hold cannot reach into the band. The same hold serves the model's band deck.

The drawn comparator used to be held through its own switches, driven just hard enough to give a DC path, by a search over az_h. With the T switches that search no longer holds the gates: once az_h falls below vddl less a threshold, the clamp pulls the middle node of each T towards vddl, and the gates stood 5 to 11 mV from their drains against the bench's 1 mV limit. A 1 Tohm hold left the operating point unsolved at ff_cold, and 1 Gohm closed the hold loop near 20 kHz, inside the CDS band. The figures of section 3 come from the old hold on the comparator before the T switches, and the datasheet gives those of the present deck.

The output noise at d1 already carries the preamp's own pole, which sets the decision time. It is referred to the ramp input by the peak gain and weighted as in section 1.1. The 200 fF input capacitor divider is inside that gain. The auto-zero sample, its kT/C included, is taken once before both ramps and cancels in CDS.

The noise of the ramp path reaches the decision through the same preamp band. The ramp, buffer and source spectra are therefore multiplied by |H_c(f) / H_c,peak|^2 above the frequency of the peak gain.

### 1.3 Integration

The spectra run from 1 Hz to 10 GHz at 20 points a decade. Below 256 / dt the weighted integrand is evaluated on a grid of 200 points a decade joined with a linear grid of 32 points for each period of the longest time. Above it the average of the weighting is used, integrated exactly for a power law between points. Every contributor is found at 32 codes from 0 to 1023, the last code. Each figure is its worst over the codes, and noise_lsb is the worst over the codes of the root-sum-square at the same code.

### 1.4 Operating points and parts

No operating point may fall back to ngspice's transient solution, so the deck turns that fallback off (optran with a zero step), and an operating point that fails to converge stops with an error. Each noise run keeps its own operating point (keepopinfo). The deck writes, for every run, whether it converged, the largest distance of a preamp gate from its drain and the distance between the two drains. It prints an error and writes no spectra for a run that did not converge. The post script fails unless all four runs converged with both distances within 1 mV.

The spectra are written as power densities (sqrnoise), so a negative density keeps its sign. With each noise run the deck also writes the thermal noise of the kit switches and resistors at that run's output. The parts and the run that carries each are listed below.

| part | instance | run | state |
|---|---|---|---|
| reset_switch | xint.MN8, hv NMOS | ramp | fully on |
| v0_rppd | xint.R0, rppd | ramp | V0 reference |
| v0_rhigh | xint.R1, rhigh | ramp | V0 filter |
| reset_switch | xsrc.MN8, hv NMOS | source | off, no voltage across it |
| v0_rppd, v0_rhigh | xsrc.R0, xsrc.R1 | source | as in the ramp run |
| az1_switch, az2_switch | xcmp.MZ1, xcmp.MZ2, hv NMOS | comparator | holding the gates (schematic runs before the T switches) |

The comparator is drawn and simulated from its extraction, whose devices signoff renumbers, so the deck no longer reads the two auto-zero switches. Their figures in section 3 come from the schematic runs.

The post script fails when a part is missing or is not positive at every frequency, which catches the negative or nan thermal noise that a fully-on hv NMOS can give and a resistor model that makes no noise. Each part is then weighted as its run and printed in LSB at the worst code of noise_lsb (RUN_PART_lsb). The buffer's nulling resistors are not among the parts, because the extracted netlist of the buffer names its devices differently from the schematic. They are the same rppd model as xint.R0.

## 2 Assumptions

The estimate rests on the points below.

- The noise at the trip is taken at the DC operating point of the reset (V0 and buffer at 0.45 V) and of the balance (comparator). During the ramp the buffer output moves up to 1.7 V and the source drain with it.
- The comparator decision is the linear preamp band-limited by its own pole. Second-stage noise, divided by the preamp gain, is left out.
- Flicker noise is integrated down to 1 Hz, which stands for about one second of observation. Each decade of source flicker below 1 / t adds the same variance, so a lower limit raises the source figure. Section 3 gives the effect of the limit.
- The bias current of 10 uA is an ideal, silent source. The comparator's vb diode (2/4 um) is a copy of the integrator's vb_col diode.
- The hold of the comparator gates is a bench device. Its switch noise is part of noise_comparator_lsb, at 0.004 to 0.007 LSB for each switch (section 3), which adds at most 0.0002 LSB to that figure.

## 3 Results

The present figures come from one run of the model bench at each corner (`signoff sim signoff/kloramp.toml model --corner C --out build/sim/model_C`), with the ramp buffer and the comparator extracted and the other blocks on their schematics, the held kT/C of C_int counted as in section 1.1 and the worst code taken over 0 to 1023. Each figure is in LSB rms after CDS at its worst code. noise_reset_lsb does not depend on the code.

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot | budget |
|---|---|---|---|---|---|---|
| noise_v0_lsb | 0.086 | 0.100 | 0.083 | 0.075 | 0.090 | 0.08 |
| noise_reset_lsb | 0.0295 | 0.0341 | 0.0284 | 0.0255 | 0.0307 |  |
| noise_buffer_lsb | 0.077 | 0.091 | 0.073 | 0.066 | 0.083 | 0.12 |
| noise_source_lsb | 0.152 | 0.157 | 0.148 | 0.145 | 0.155 | 0.09 |
| noise_comparator_lsb | 0.143 | 0.168 | 0.138 | 0.123 | 0.152 | 0.27 |
| noise_lsb | 0.240 | 0.269 | 0.232 | 0.216 | 0.251 | 0.32 |
| noise_worst_code | 1023 | 1023 | 1023 | 1023 | 1023 |  |

The specification's stretch limit is 0.35 LSB, and every corner meets it, with the least margin at ss_hot. Held at its full value, the reset switch's kT/C adds 0.026 to 0.034 LSB in quadrature, which moves the total by about 0.002 LSB. The totals are lower than those of the earlier estimate below because the worst code is now 1023 and not 1152.

The earlier estimate, with the reset switch band-limited and the worst code at 1152, is listed below. Each figure comes from one run of the former adc_noise bench (`signoff sim signoff/kloramp.toml adc_noise --corner C --schematic`) at each corner, on the schematic netlists of every block.

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot | budget |
|---|---|---|---|---|---|---|
| noise_v0_lsb | 0.093 | 0.108 | 0.089 | 0.081 | 0.098 | 0.08 |
| noise_buffer_lsb | 0.114 | 0.132 | 0.106 | 0.100 | 0.125 | 0.12 |
| noise_source_lsb | 0.167 | 0.172 | 0.163 | 0.160 | 0.170 | 0.09 |
| noise_comparator_lsb | 0.204 | 0.237 | 0.192 | 0.177 | 0.220 | 0.27 |
| noise_lsb | 0.302 | 0.339 | 0.287 | 0.271 | 0.320 | 0.32 |
| worst code | 1152 | 1152 | 1152 | 1152 | 1152 | |
| LSB (mV) | 0.973 | 0.877 | 0.887 | 1.090 | 1.077 | |
| C_int = I / slope (pF) | 10.06 | 11.06 | 11.05 | 9.06 | 9.06 | |
| comparator gain | 32.6 | 34.9 | 36.1 | 29.8 | 28.5 | |

The specification's stretch limit is 0.35 LSB, and every corner meets it. The ss_hot margin is small. The ramp source and the V0 path are above their budgets at every corner, and the buffer at ss_hot and ff_hot. The comparator is below its own.

Every operating point of these runs converged as a DC solution, and none used the transient fallback. The comparator's hold in the same runs is listed below.

| operating point | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| az_h above the balance level (V) | 0.350 | 0.325 | 0.525 | 0.350 | 0.125 |
| gain at 1 kHz over 100 kHz | 0.975 | 0.951 | 0.990 | 0.986 | 0.976 |
| gate from its drain, worst (mV) | 0.344 | 0.154 | 0.086 | 0.086 | 0.269 |
| drain from drain (mV) | 0.015 | 0.001 | 0.009 | 0.045 | 0.000 |

The parts, each at the worst code of noise_lsb, are listed below. Every one was positive and finite at every frequency.

| part (LSB) | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| ramp_reset_switch | 0.016 | 0.020 | 0.015 | 0.013 | 0.017 |
| ramp_v0_rppd | 0.025 | 0.029 | 0.021 | 0.022 | 0.029 |
| ramp_v0_rhigh | 0.047 | 0.053 | 0.046 | 0.041 | 0.046 |
| source_reset_switch | 1.5e-8 | 8.8e-8 | 7.5e-11 | 3.6e-9 | 1.4e-6 |
| source_v0_rppd | 5.1e-6 | 5.9e-6 | 4.5e-6 | 4.7e-6 | 5.2e-6 |
| source_v0_rhigh | 9.9e-6 | 1.1e-5 | 9.7e-6 | 8.8e-6 | 8.4e-6 |
| comparator_az1_switch | 0.0052 | 0.0069 | 0.0038 | 0.0040 | 0.0057 |
| comparator_az2_switch | 0.0052 | 0.0069 | 0.0038 | 0.0040 | 0.0057 |

The totals at tt, ss_hot and ss_cold agree within 0.0001 LSB with runs of the earlier testbench at the same corners (section 4.3), so its operating points had not moved them.

The first integrator gave 0.518 LSB at tt and 0.551 LSB at ss_hot in the same testbench, with the source at 0.429 and 0.432 LSB. At ss_hot with that integrator, the effect of the lower frequency limit was as shown below. Only the source figure depends on it.

| lowest frequency | 1 Hz | 10 Hz | 100 Hz | 1 kHz |
|---|---|---|---|---|
| noise_source_lsb | 0.432 | 0.383 | 0.328 | 0.263 |
| noise_lsb | 0.551 | 0.513 | 0.474 | 0.432 |

One run of the testbench, post script included, takes 26 s to 34 s of CPU (the five runs above).

## 4 Design failures met

### 4.1 Ramp source flicker

With the first integrator the ramp source current noise was dominated by the flicker of its bias chain, not by the output device. At tt and 10 Hz the source current carried 3.5e-11 A/rtHz, of which MN3 (1/2 um, the sink of the vbr diode) gave 3.0e-11, MN0 (the ibias diode) 1.5e-11 and MP2 itself 0.86e-11. The low-frequency part moves the slope of both ramps alike, so it is a gain noise that grows with the code, and the worst code is the end of the ramp. Every NMOS mirror device of the integrator was lengthened from 1/2 um to 4/8 um units, the same W/L with 16 times the area, which lowers their flicker current at equal current. The source figure fell from 0.429 to 0.167 LSB at tt (noise_lsb from 0.518 to 0.317 LSB), and the ramp diode was trimmed back to 0.977 mV per count.

### 4.2 V0 path above its budget

With the first integrator the V0 path gave 0.205 LSB at ss_hot against 0.08. Its reference current came from a 2/4 um mirror of the column bias diode and flowed through 84 kOhm, so the flicker current of two small PMOS devices landed on V0 below the 166 kHz filter corner, where CDS does not cancel it. The reference now has its own 4/16 um diode and mirror, fed from the long NMOS chain, and the V0 path gives 0.108 LSB at ss_hot. After the change of section 4.1 alone the total at ss_hot was 0.3501 LSB, just over the limit, and this change brought it to 0.339 LSB.

### 4.3 Bench failures

The DC solution with the auto-zero switches off failed in gmin and source stepping and left d1 at 0.31 V. The first fix raised az_h in 50 mV steps from 0.15 V above the gate level and stopped when d1 and d2 agreed within 1 mV. That test could not see a gate away from balance, because the two sides are alike and d1 follows d2 wherever both gates sit. At tt and ss_cold the first steps failed in gmin and source stepping and were solved by ngspice's transient fallback, which the sign-off notes as a node that may float. At the step chosen, the gate stood 6.6 mV (tt), 11.2 mV (ss_hot) and 2.0 mV (ss_cold) from its drain. In runs of the comparator alone at tt and ss_cold, each switch gave 1e-16 S to 1e-13 S at such steps, below what the solver resolves against its current tolerance. The gates settled up to 0.36 V below their drains, and at one level their solution moved by 18 mV with the nodeset given to them. The transient fallback is now off, and az_h is lowered from a strong switch until the auto-zero loop corner is just below 300 Hz (section 1.2). Each switch then gives about 1e-11 S, and the gates sit within 0.35 mV of their drains. Each noise run keeps its own operating point, which the post script checks (section 1.4).

The names of the noise plots in ngspice did not follow the order of the runs (the first was noise2). The integrated noise is created last, so the deck reads the spectra one plot back and the operating point two plots back from each noise run.

## 5 Open items

The figures come from the schematic. The flicker limit of 1 Hz is a choice and should be set against the specification's measurement of temporal noise. ngspice lists two contributions of each PSP device under the same name (NAME_flicker), so a sum of contributions by name counts one of them only. The totals used here come from onoise_spectrum and are not affected, and the parts are the thermal contributions, which carry names of their own.
