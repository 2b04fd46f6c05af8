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

Each follower is a local loop (nb, MFOLB, xb, MFCB, yb, MFVB and back to nb, and likewise for na). A 0.5 pF cap_cmim from ya and from yb to vdd (CYA, CYB) makes the gate of MFVA and MFVB the dominant pole of that loop (section 7).

## 2 Layout

### 2.1 Rows and matching

The core is drawn by layout/ramp_buffer.tcl in Magic with the kit's device generators, and `make layout` writes build/layout/ramp_buffer.gds. Devices stand in three rows, each on a common bottom line: the bias, cascode-load, class-AB and output PMOS devices, the matched PMOS row, and the NMOS devices with the two rppd nulling resistors. Every device has its own guard ring, tied to its body net.

The input pair is one generated device of ten 15 um fingers in one guard ring and one n-well on tail. Its fingers are placed dummy, MIN1 MIN1, MIN2 MIN2 MIN2 MIN2, MIN1 MIN1, dummy, so both halves share a centroid on the row's axis, and the dummies (gate, source and drain on tail) give the outer MIN1 fingers the same neighbours as the inner ones. The gates are drawn apart, each with its own via1 pad. Each SRE half is split in two parts, and each part (follower finger, SRE device of 2 um, follower finger) sits in an n-well of its own source net (na or nb) with the SRE device at its centre. The parts are placed A B, pair, B A, so both halves share the pair's centroid, and wells of different nets stand 2 um apart.

The wells of the matched row sit on signal nets (tail, na, nb), so a ring of p+ substrate ties closes round the row, 1.0 um clear of its devices' rings. It is 0.8 um of p+ diffusion under metal1 with a contact strip along its middle, drawn as four boxes, and a metal2 stub at each lower corner ties it to a vss track in the channel below. A metal4 spine left of the rows joins that track to the vss rail of the NMOS row.

The class-AB replicas stand beside the devices that they copy, in the same orientation and with the same finger width, so their Vgs follows the copied devices' through gradients. The pairs are listed below.

| replica | copies | finger (um) | placed |
|---|---|---|---|
| MRP1 | MOUTP | 15 / 0.5 | next to MOUTP, right end of the PMOS row |
| MRP2 | MABP | 4 / 1 | next to MABP |
| MRN1 | MOUTN | 6 / 0.5 | next to MOUTN, right end of the NMOS row |
| MRN2 | MABN | 2 / 1 | next to MABN |

MOUTN was redrawn as ten fingers of 6 um (60 um in all, as before) so that its fingers match MRN1, and the schematic carries the same ng.

### 2.2 Wiring

Every net is drawn from tables in the script. Each terminal has a metal2 stub to its net's metal3 track in the channel above (gates) or below (sources, drains and bodies) its row. The order of the tracks in each channel, their widths and the x position of each net's metal4 spine are listed by hand. The script stops if a terminal has no track for its net, if a net on two tracks has no spine, or if two spines overlap. The output and supply tracks lie next to their rows, and the pair's nets (tail, f1, f2) take the first tracks below it. tail stands on the pair's axis, and f1 and f2, ya and yb stand symmetric about it. No other spine crosses the pair.

The output devices carry the bus return current. vdd and vss are fed at the output stage. A metal4 feed right of MOUTP joins MOUTP's own source strap (vdd_out) and the bias rail, and one right of MOUTN joins MOUTN's strap (vss_out) and its rail, so the output current flows in the output devices' own straps and never along a rail that a mirror and its reference share. The ports vdd and vss are labelled on the feeds. The out tracks of both rows meet a 2 um metal4 spine, which runs on to the merged bottom plates of CCP and CCN right of the rows. RZP and RZN stand side by side in the NMOS row, and each capacitor's top plate leaves on TopMetal1 to a spine of its own (zp, zn).

### 2.3 Current density

The conductors of the output path are sized from the maximum current densities of the kit's process specification (SG13G2 Process Specification, section 2.15 Maximum Current Densities, 11 years at 105 C, above the 85 C of the hot corners). The values used are listed below.

| layer | rule |
|---|---|
| Metal1, 0.16 to 0.36 um wide | 0.36 mA |
| Metal2 to Metal5, 0.2 to 0.3 um wide | 0.6 mA |
| Metal2 to Metal5, wider than 0.3 um | 2 mA/um |
| Contact | 0.3 mA a cut |
| Via1 to Via4 | 0.4 mA a cut |

The design current is the peak return current of 1.3 mA (ff_cold, 1.25 V return). The average current of 0.6 mA (tt) is smaller, so a conductor that carries the peak also meets the average. Each output device has ten fingers, so an inner drain or source strip carries two tenths of the device current. The drawn conductors are listed below.

| conductor | current (mA) | drawn | allowed (mA) |
|---|---|---|---|
| MOUTP and MOUTN strip, Metal1 (0.26 um, contacted along the finger) | 0.26 | 1 strip | 0.36 |
| strip to stub, Via1 | 0.26 | 4 cuts | 1.6 |
| stub, Metal2 (0.26 um) | 0.26 | 1 stub a strip | 0.6 |
| stub to strap, Via2 | 0.26 | 2 cuts | 0.8 |
| out, vdd_out, vss_out, vdd and vss straps, Metal3 (2 um) | 1.3 | 2 um | 4.0 |
| strap to out spine or feed, Via3 | 1.3 | 9 cuts | 3.6 |
| out spine and feeds, Metal4 (2 um) | 1.3 | 2 um | 4.0 |

The extracted wiring with resistance shows no loss of settling from the drop in these conductors (section 4).

### 2.4 Layout figures

The layout's figures are listed below (`signoff run signoff/ramp_buffer.toml --only drc,lvs` and `signoff extract`, capacitance only, with CYA, CYB and the substrate ring drawn). The planted fault layout_well_tie still fails LVS on a patched copy.

| figure | value |
|---|---|
| size | 157.3 x 145.2 um |
| kit DRC deck | no error |
| LVS against the schematic | match |
| extracted devices (fingers apart) | 83 transistors, 2 rppd, 4 cap_cmim |
| wiring capacitance (Magic) | 0.74 pF in all |
| n-well junction estimates | 0.22 pF on tail, na and nb |

## 3 Signed-off netlist

The kit's Magic rules extract no n-well to substrate capacitance, so three wells on signal nets (tail under the pair, na and nb under the SRE halves) would carry none. layout/well_caps.py traces every n-well of the GDS through its n+ taps to a labelled net, and adds a capacitor to vss for each well on a net other than vdd to a copy of Magic's extraction (build/extracted/ramp_buffer_wells.spice, written by `make layout`). That netlist is the one that is signed off (`extracted` on the ramp_buffer cell in both configurations) and simulated in every bench that holds the buffer.

The junction is the n-well to p-substrate diode of the kit's ngspice isolation-box model (subcircuit ddnwpsub, model doutcaparea_mod): 70.13 aF/um2 of area and 471.3 aF/um of perimeter at zero bias. The kit's process specification gives no n-well junction capacitance (its section 2.17, Parasitic Capacitances, lists metal layers only), so the model is the source. These wells sit 1 to 3 V above the substrate, where the junction holds roughly half of that, so the estimate is an upper bound. The estimates are listed below.

| well net | area (um2) | perimeter (um) | estimate (fF) |
|---|---|---|---|
| tail | 309.0 | 70.5 | 54.9 |
| na | 265.3 | 134.8 | 82.2 |
| nb | 265.3 | 134.8 | 82.2 |

## 4 Figures before and after the redraw

The first drawn layout routed by net: it assigned channel tracks in sorted order of net name and searched metal4 spine columns with an overlap test. Its output devices reached the out spine through single via cuts and 0.2 um stubs, its supplies were single 0.6 um tracks fed from the far left, and the class-AB replicas stood 46 and 75 um from the output devices. The tables below give the phase margin and the settling of both layouts at every corner, from `signoff sim signoff/kloramp.toml` runs of buf_loop (at cload=1p and 12p, worst of three inputs) and buf_settle in build/work/buffer/before_* (first layout, capacitance-only extraction) and build/work/buffer/after_* (this layout, with the well estimates).

### 4.1 Phase margin and settling

The phase margin is listed below (degrees, worst of the inputs 0.4, 1.0 and 1.75 V, which is 0.4 V in every run).

| corner | 1 pF, before | 1 pF, after | 12 pF, before | 12 pF, after |
|---|---|---|---|---|
| tt | 96.5 | 97.0 | 64.3 | 65.2 |
| ss_hot | 97.3 | 97.8 | 67.0 | 67.6 |
| ss_cold | 103.3 | 104.1 | 69.6 | 70.9 |
| ff_cold | 94.3 | 95.0 | 60.4 | 61.5 |
| ff_hot | 89.7 | 90.1 | 58.2 | 58.6 |

The margin rose by 0.4 to 1.3 degrees at every corner, and the worst stays at ff_hot, 12 pF (58.6 degrees). The after runs carry the 0.22 pF of well estimates, which the before runs lacked.

The settling after the two returns is listed below (ns, to within 1 mV). The recovery rows of the specification hold the same figures to 150 ns at tt.

| corner | 1.25 V, before | 1.25 V, after | 0.25 V, before | 0.25 V, after |
|---|---|---|---|---|
| tt | 130.9 | 123.3 | 81.4 | 74.9 |
| ss_hot | 163.2 | 155.2 | 77.5 | 80.4 |
| ss_cold | 135.2 | 120.2 | 62.8 | 65.3 |
| ff_cold | 113.7 | 107.2 | 63.5 | 68.2 |
| ff_hot | 124.6 | 114.9 | 83.0 | 80.9 |

The 1.25 V return settles 6.5 to 15 ns sooner at every corner. The 0.25 V return moves by -6.5 to +4.7 ns and stays under 81 ns, against the specification's 300 ns.

### 4.2 Wire resistance

The record doc/runs/ramp_buffer_rc.md (`make ramp-buffer-rc`) runs buf_settle at ff_cold, where the bus return draws 1.3 mA, on Magic's extraction of the buffer with wire resistance and with capacitance only. On the first layout the 1.25 V return settled in 112.1 ns with resistance against 113.7 ns without. On this layout it settles in 100.5 ns against 100.2 ns, and the 0.25 V return in 63.0 ns either way, so the drop in the output path costs 0.3 ns. Both runs leave the well estimates out, and those add 7.0 ns to the 1.25 V return at ff_cold (107.2 ns in the table above).

### 4.3 Phase margin under mismatch

The row phase_margin_mismatch of signoff/ramp_buffer.toml runs benches/buf_loop_low.sp, one AC run at 0.4 V input and 12 pF, for 30 fixed mismatch seeds at tt. Every sample holds the specification's 50 degrees. The margins are listed below (`signoff run signoff/ramp_buffer.toml`).

| figure | value (degrees) |
|---|---|
| least | 62.9 |
| greatest | 69.4 |
| mean | 65.5 |
| sigma | 1.5 |

On the nominal netlist the deck gives 65.23 degrees at tt, the same as buf_loop at 0.4 V and 12 pF.

## 5 Failures met

### 5.1 Output pole too low in the first cut

The first output stage (48 uA, MOUTP 60u/0.6u, MOUTN 20u/0.6u, 2.5 pF of Miller capacitance) gave 7.1 MHz and 51 degrees at 10 pF in the first loop-gain run at tt. Its output gm was 1.0 mS, so the output pole sat near 13 MHz at 10 pF. The output devices were widened at L = 0.5 um (gm 2.05 mS at 75 uA), the Miller capacitance was cut to 2 x 0.83 pF, and the nulling resistors were lengthened to 8.4 kOhm to place a left-half-plane zero near 25 MHz. buf_loop then gave 67 degrees at 12 pF and 13 MHz at tt.

### 5.2 SRE injection lingering after the 0.25 V return

With k = 4 and 0.1 uA per SRE device at balance, the stand-in settling run at tt (PWL ramp through 1 kOhm, 10 pF) took 121 ns for the 0.25 V return against 58 ns with the injection devices removed. The SRE mirror diodes, idling at 0.1 uA in weak inversion, took about 50 ns to turn off after a return, so the injected current ran on past the target and the output undershot by 12 mV (0.25 V return) and 23 mV (1.25 V return). The mirror gain was lowered to k = 1 and the SRE devices were widened to carry 0.2 uA at balance, which speeds the recovery of the mirror nodes. The same stand-in run then gave 87 ns and 57 ns, and buf_settle with the integrator gives 98 ns and 54 ns at tt.

### 5.3 Layout: gate ends too close to the guard ring

The first GDS from the kit's Magic generator failed 158 checks of the kit's KLayout deck (pSD.i, pSD.i1, pSD.j, pSD.j1). With its default guard ring and no bottom gate contact, the generator leaves the gate end of an hv device 0.22 um from the ring's implant, where the rules ask 0.40 um. The ring is now moved out with the generator's set_y_to_guard parameter (0.9 um).

### 5.4 Layout: metal2 of the strips against the gate bar

In the same run, 135 Metal2 spacing errors (M2.b) came from the generator's own via1 and metal2 on the source and drain strips, which end 0.15 um below the metal2 gate bar of the L = 0.5 um devices. The strips now get their via1 from the layout script at their middle, and the generator draws via1 on the gate bar only.

### 5.5 Layout: rppd without EXTBlock

LVS found no rppd in the first GDS, because Magic writes the resistor without the EXTBlock marker (111/0) that the kit's extraction needs. layout/extblock.py adds the marker over each resistor's poly strip, grown as in the kit's own rppd cell, and the Makefile runs it after Magic.

### 5.6 Layout: long tracks slowed the returns

The first clean layout routed every net to a column of metal4 spines right of the devices. Its extraction put 1.04 pF of wiring on the buffer (57 fF on each SRE mirror node, 60 to 73 fF on the follower nodes and the output-stage gates), and buf_settle at tt took 163 ns for the 1.25 V return and 96 ns for the 0.25 V return, against 105 ns and 55 ns on the schematic. Spines were then moved near the middle of each net's terminals, which brought the wiring to 0.70 pF and the returns to 131 ns and 81 ns.

### 5.7 Layout: wiring that knew no current or matching

The routing of section 5.6 chose tracks and spine columns by net name and by a search, so it knew neither current nor matching. The output current ran through single via cuts and minimum stubs with no check against the kit's current-density rules, the replicas stood far from the devices that they copy, and spines crossed the input pair asymmetrically. The wiring is now drawn from hand-written tables (section 2.2), the output path is sized from the kit's rules (section 2.3), and the replicas stand beside the copied devices (section 2.1).

### 5.8 Well estimates added twice

Once the ramp_buffer cell named its own netlist (`extracted`), `signoff extract signoff/ramp_buffer.toml` wrote that netlist instead of Magic's, so the next `make layout` added the estimates to a netlist that already held them, and every mismatch sample stopped on ngspice's "device already exists". The Makefile now extracts with `-D wells=`, which leaves the cell without a netlist of the project's, and layout/well_caps.py refuses a netlist that already holds well estimates.

### 5.9 SRE follower loops oscillating at the cold corners

With buf_settle run with trapezoidal integration at its 1 ns step, ramp_int oscillated near 60 MHz at ff_cold and ss_cold without decay (3.8 and 3.0 mV peak to peak, 1.13 and 0.90 mV on the bus, 8 to 10 us into the long ramp). The sign-off's gear integration had damped it numerically into a ring that decayed in about 1 us, and no row saw it because every settling figure stayed within 1 mV. The impedance at ramp_int (section 7) placed a pole pair in the right half plane (damping ratio -0.011 at 63.6 MHz, ff_cold), and the mode stayed unstable with the buffer input driven stiffly (integrator notes, section 2.3). On the schematic it sat at 107 MHz, and the node voltages there were largest at nb, yb and xb, the flipped-voltage follower of the SRE half on inp. That follower's loop has a high-impedance node at yb (the gate of MFVB, about 25 fF), while nb carries MFOLB's source, MFVB's drain and 82 fF of well, and MFOLB runs at 2 uA in weak inversion. The loop's unity-gain frequency (gm of MFVB over the yb capacitance) therefore lies above the nb pole, which leaves the loop with almost no phase margin.

A capacitor from yb (and ya) to vdd makes that node dominant. Ideal capacitors on the extracted buffer at tt (1.25 V return) and ff_cold (least damping ratio) gave the figures below, and 0.5 pF of cap_cmim was drawn because it settles soonest. The 0.5 pF row is the drawn layout, and the ideal capacitors gave the same settling time.

| compensation | settle_1v25 at tt (ns) | least damping ratio at ff_cold |
|---|---|---|
| none | 129.9 | 0.069 |
| 0.25 pF to vdd | 157.0 | 0.48 |
| 0.5 pF to vdd | 144.9 | 0.80 |
| 0.75 pF to vdd | 148.5 | not run |
| 1 pF to vdd | 154.8 | not run |
| 0.1 pF from ya to na and yb to nb | 173.5 | 0.29 |
| 0.2 pF from ya to na and yb to nb | 227.3 | 0.42 |

These runs used the final layout with its two capacitors removed from the netlist, whose extra wiring on ya and yb (the TopMetal1 leads) already damps the mode slightly. The capacitor slows the follower's recovery after a 1.25 V input step, so the SRE injection lingers and the output undershoots by 16 mV near 80 ns. The 1.25 V return at tt therefore settles in 144.9 ns against 120.7 ns before (trapezoidal runs), inside the specification's 300 ns and its 150 ns recovery goal with 5 ns to spare.

## 6 Nulling resistors in their model range

In the whole-circuit runs adc_func and adc_test, the kit's r3_cmc model of RZP and RZN (and of the integrator's rppd resistors) prints that V(i1,c) and V(i2,c) exceed vmax. Those are the voltages of the resistor ends against its substrate terminal, not across the resistor, and the kit leaves vmax at the model default of 9.9e9 V. The warnings stand before and during ngspice's dynamic gmin stepping, ahead of the "Initial Transient Solution" line of the run log, and never during the transient. They come from Newton iterations of the first operating point, not from the returns.

buf_settle records the real stress during both returns at every corner (extracted buffer, last runs of `signoff sim signoff/kloramp.toml buf_settle`), as listed below.

| corner | peak across RZP or RZN (V) | peak of either end to substrate (V) |
|---|---|---|
| tt | 0.31 | 2.75 |
| ss_hot | 0.20 | 2.42 |
| ss_cold | 0.25 | 2.31 |
| ff_cold | 0.47 | 3.09 |
| ff_hot | 0.35 | 3.19 |

At most 0.47 V across 16 um of rppd is far inside the model's range, and the ends never leave the supply range, so the resistors were not resized.

## 7 Stability of the ramp generator

### 7.1 Pole damping at the ramp's operating point

The ramp generator holds two loops: the buffer's follower loop, shown by buf_loop, and every loop that closes through ramp_int, which includes the V0 follower through C_int and the SRE followers on inp. A gear transient damps a weak mode numerically, so their stability is read from the poles of the impedance at ramp_int. benches/ramp_stability.sp holds ramp_int at 0.5, 1.1 and 1.7 V through a 1e9 H inductor, because the ramp has no DC operating point, and drives an AC current into it from 100 kHz to 1 GHz (200 points a decade). The reset is held low through the upshift, and the bus carries 10 pF. The inductor and the probe are bench elements outside the IP.

kloramp/post/ramp_stability.py fits a rational function to each impedance by vector fitting, with the poles free to move into the right half plane, at the lowest even order from 8 to 30 whose largest relative error is 1e-4 or less. It prints the least damping ratio (zeta_min) of the poles whose natural frequency lies from 1 to 500 MHz and whose term reaches 2 % of |Z| somewhere in the band. A real pole in the right half plane counts as -1. An AC analysis answers finitely around an unstable operating point, so instability shows as the sign of a fitted pole, not as the height of a peak.

The row ramp_damping holds zeta_min to 0.3 or more at every corner. At 0.3 a ring loses 86 % of its amplitude in each period, so a 1 mV ring at 60 MHz falls below the ripple row's 0.02 mV in 70 ns, well inside a return gap, and the pair peaks by no more than 4.4 dB. Fitted pairs with damping ratios below 0.4 moved by 0.01 or less when the fit's error limit was changed from 1e-3 to 1e-5, while well-damped pairs above 0.5 moved by up to 0.3, so the limit lies where the figure is well defined.

The least damping ratio and its mode are listed below for the previous layout (a copy of the previous schematic and layout script, built and extracted in build/orig), for this layout with CYA and CYB taken out of the netlist, and for this layout (`signoff sim signoff/kloramp.toml ramp_stability --corner C`, extracted buffer, schematic integrator).

| corner | previous layout | this layout without CYA, CYB | this layout |
|---|---|---|---|
| tt | 0.0013 at 56.1 MHz | 0.084 at 51.0 MHz | 0.886 at 22.4 MHz |
| ss_hot | 0.0124 at 48.5 MHz | 0.096 at 44.0 MHz | 0.961 at 18.8 MHz |
| ss_cold | -0.0068 at 61.1 MHz | 0.075 at 55.8 MHz | 0.887 at 53.5 MHz |
| ff_cold | -0.0113 at 63.6 MHz | 0.069 at 58.1 MHz | 0.801 at 25.6 MHz |
| ff_hot | 0.0091 at 50.4 MHz | 0.092 at 45.7 MHz | 0.715 at 16.8 MHz |

The worst level is 1.7 V on the previous layout and 0.5 V on this one, and the three levels differ by less than 0.06 at every corner.

### 7.2 Ripple on the ramp

buf_settle runs with trapezoidal integration at its 1 ns step limit. The row bus_ripple holds the peak-to-peak deviation of the bus from its least-squares line 8 to 10 us into the long ramp (ripple_mv) to 0.02 mV at every corner. The same deviation of ramp_int and of the bus on the previous layout, and of the bus on this one, are listed below (mV, trapezoidal runs of buf_settle from copies of the deck).

| corner | ramp_int, previous | bus, previous | mode | bus, this layout |
|---|---|---|---|---|
| tt | 0.0055 | 0.0015 | 55.5 MHz, decaying | 0.000048 |
| ss_hot | 0.00012 | 0.000077 | 48.1 MHz, decaying | 0.000077 |
| ss_cold | 2.98 | 0.904 | 59.0 MHz, growing to a limit | 0.000076 |
| ff_cold | 3.79 | 1.126 | 60.4 MHz, growing to a limit | 0.000031 |
| ff_hot | 0.000035 | 0.000036 | 49.8 MHz, decaying | 0.000036 |

On the previous layout the bus rang by 0.078 mV at tt 1.0 to 1.4 us into the ramp, where the reset trips fall. What is left on this layout is the ramp's own curvature over the window.

### 7.3 Settling and phase margin

The settling after the two returns is listed below (ns, to within 1 mV, `signoff sim signoff/kloramp.toml buf_settle`). The previous layout is given from the gear runs of section 4.1 and from trapezoidal runs of a copy of the deck.

| corner | 1.25 V, previous, gear | 1.25 V, previous, trap | 1.25 V, this layout | 0.25 V, previous, gear | 0.25 V, previous, trap | 0.25 V, this layout |
|---|---|---|---|---|---|---|
| tt | 123.3 | 120.7 | 144.9 | 74.9 | 73.8 | 81.5 |
| ss_hot | 155.2 | 154.9 | 171.5 | 80.4 | 80.8 | 77.5 |
| ss_cold | 120.2 | 137.2 | 138.4 | 65.3 | 69.3 | 63.4 |
| ff_cold | 107.2 | 133.8 | 149.5 | 68.2 | 63.7 | 65.8 |
| ff_hot | 114.9 | 114.9 | 126.5 | 80.9 | 80.7 | 83.3 |

Every return settles within the specification's 300 ns, and at tt within its 150 ns recovery goal (144.9 and 81.5 ns). The 1.25 V return loses 1 to 24 ns to the slower SRE follower (section 5.9).

The phase margin of buf_loop is listed below (degrees, worst of the inputs 0.4, 1.0 and 1.75 V, which is 0.4 V in every run, `signoff sim signoff/kloramp.toml buf_loop --at cload=1p,12p`). The previous layout is given from section 4.1.

| corner | 1 pF, previous | 1 pF, this layout | 12 pF, previous | 12 pF, this layout | unity gain at 12 pF (MHz) |
|---|---|---|---|---|---|
| tt | 97.0 | 96.8 | 65.2 | 65.1 | 12.4 |
| ss_hot | 97.8 | 97.4 | 67.6 | 67.5 | 9.8 |
| ss_cold | 104.1 | 103.8 | 70.9 | 70.9 | 13.3 |
| ff_cold | 95.0 | 94.7 | 61.5 | 61.5 | 15.6 |
| ff_hot | 90.1 | 89.9 | 58.6 | 58.6 | 11.5 |

The follower loops of the SRE halves do not show in the loop gain, because buf_loop breaks the main loop at inn and the follower loops stay closed.

The 30-seed phase margin of section 4.3 at tt and 12 pF (`signoff sim signoff/ramp_buffer.toml buf_loop_low --samples 30 --corner tt`, extracted) ranges from 61.8 to 67.1 degrees with CYA and CYB (mean 64.6, sigma 1.45), against 62.9 to 69.4 degrees (mean 65.5, sigma 1.5) before.


### 7.4 Step limit and run time

buf_settle at ff_cold with its step limit halved to 0.5 ns moved the 1.25 V return by 0.2 ns (149.5 to 149.3 ns), the 0.25 V return by 0.02 ns and the ripple by 0.01 uV (doc/runs/step_halving.md, written by `make step-halving`, which runs every transient bench that holds the ramp generator the same way).

The CPU time of one run (`/usr/bin/time signoff sim signoff/kloramp.toml BENCH --corner C`, ngspice and the post script) is listed below.

| bench | tt (s) | ff_cold (s) |
|---|---|---|
| buf_settle, trapezoidal, 1 ns | 60.6 | 59.2 |
| ramp_stability | 11.7 | 9.6 |

The whole-circuit decks keep their 2 ns step limit, and the same record gives their figures at 1 ns. No integer code moved in any of them. Fractional codes moved by up to 0.01 LSB, so figures taken as differences of them moved by that much (adc_test frac_diff_lsb 0.019 to 0.024 LSB, adc_mode 0.012 to 0.002 LSB), and the transistor INL moved from 0.018 to 0.016 LSB. The model's fitted figures moved most: its INL from 0.023 to 0.003 LSB, its trip agreement from 0.034 to 0.059 LSB and its noisy INL and DNL by 0.01 to 0.04 LSB. These benches belong to the converter level and were not changed here.

buf_settle takes 299 s over the five corners, against 284 s with gear at the same step. ramp_stability adds 53 s.
