<!--
  ---------------------------------------------------------------------------
  comparator.md
  Column comparator design notes
  ---------------------------------------------------------------------------
-->

# Column comparator

## 1 Design

The comparator is AC-coupled through two 200 fF cap_cmim capacitors, each drawn as two 8.12 um units, into a PMOS pair (20/0.5 um, body on the tail) with an NMOS mirror load. The mirror diode sits on the ramp side, so the preamp output d1 rises with the ramp. During auto-zero each input gate is closed onto its own drain through two hv NMOS switches in series (a T switch), and an hv PMOS on the middle node holds that node at vddl while auto-zero is open (section 1.1). The tail (5.7 uA) is a copy of a wide bias diode near weak inversion, fed from vb through an NMOS mirror, so it stays saturated down to about 0.2 V. A 7 fF cap_cmim on d1 sets the decision time. The second stage is an hv NMOS common-source device under an hv NMOS cascode with its gate at vddl, an lv PMOS load on vddl biased from the same NMOS mirror, and an lv inverter. At the auto-zero level the common-source device carries about 1.0 uA against 1.6 uA of load, so comp_out rests low.

The bias currents below come from an operating-point run of the schematic at tt with the switches closed, col at 1.0 V and ramp at 0.575 V, fed from vb as in comp_delay (build/work/comparator/op/op.sp).

| device | role | current (uA) |
|---|---|---|
| MT | tail | 5.73 |
| M1, M2 | each input device | 2.86 |
| MB1, MB2 | NMOS bias diode branch | 1.30 |
| MB3, MB4 | tail bias diode branch | 1.41 |
| MB5, MB6 | load bias diode branch | 0.80 |
| M5, M6 | common-source branch at the auto-zero level | 1.00 |
| M7 | load, twice MB6, current it can source | 1.6 |

The figures of the first cut are listed below (schematic, comp_delay at each corner, comp_offset with 30 mismatch samples).

| figure | tt | ss_cold | ff_hot | unit |
|---|---|---|---|---|
| offset sigma | 0.40 | 0.35 | 0.47 | mV |
| offset mean | 1.01 | | | mV |
| delay, rising, from balance | 36.2 | 34.3 | 39.4 | ns |
| delay, falling, from balance | 17.7 | 16.8 | 18.9 | ns |
| rising delay change for a 1.0 V column step | -0.05 | 0.11 | -1.0 | ns |
| vdd current | 8.4 | 8.4 | 8.5 | uA |
| vddl current | 1.3 | 1.4 | 1.4 | uA |

### 1.1 Auto-zero switches

The gates g1 and g2 float from the end of auto-zero to the signal trip. With the column held above its reset level and the ramp below the trip, the preamp output d1 sits at vss and g1 up to 1.7 V above it (comp_leak, ss_cold). A single open hv NMOS switch between g1 and d1 then runs with its gate-source voltage at zero, and its subthreshold current discharges g1.

Each side therefore has three devices, drawn and placed identically on both sides.

| device | g1 side | g2 side | size (um) | role |
|---|---|---|---|---|
| inner switch | MZ1 (g1 to tee1) | MZ2 (g2 to tee2) | 0.3/0.45, hv NMOS | closes the gate onto the middle node |
| outer switch | MZ3 (tee1 to d1) | MZ4 (tee2 to d2) | 0.3/0.45, hv NMOS | closes the middle node onto the preamp output |
| clamp | MZ5 (vddl to tee1) | MZ6 (vddl to tee2) | 0.3/0.45, hv PMOS, body on vddl | holds the middle node at vddl while az_h is low |

All six gates are driven by az_h. The clamp's source sits at vddl, so it turns on only once az_h has fallen below vddl less its threshold, after both NMOS switches are off, and no complement of az_h is needed. The inner switch then has its gate at vss and both its terminals at 0.5 V or more (the input gate, and tee1 at vddl), so its gate-source voltage is -0.5 V or lower and its channel current is below what the DC solution resolves (about 20 fA). The outer switch leaks from vddl into d1, which is a driven node.

A longer single switch was tried first (section 5.7). The leakage of a 0.3 um wide hv NMOS at ff and 85 C with 1.5 V across it falls only slowly with its length (0.35 pA at 2 um, 0.24 pA at 4 um, 0.11 pA at 8 um, nominal), so a single switch would need 8 um or more, with 18 times the channel charge of the minimum device, before the spread over mismatch is counted.

## 2 Layout

The comparator is drawn by layout/comparator.tcl in Magic with the kit's device generators, and `make layout` writes build/layout/comparator.gds and the signed-off netlist build/extracted/comparator_wells.spice. The input capacitor array stands on top, and four device rows stand below it on the pair's axis: the vdd bias diodes with the tail, the preamp pair with the auto-zero switches, the hv NMOS mirror, bias and second-stage devices, and the lv devices on vddl. Gate stubs run up on metal2 to a channel above their row, and source, drain and body stubs run down to the channel below. Each net has a metal3 strap on a track of its channel chosen for it in the script, and metal4 risers at chosen places join the straps of a net in different channels.

Matching is drawn as listed below.

| devices | arrangement |
|---|---|
| CC1, CC2 | two 8.12 um units each, A B . B A in the middle row of a 3 x 7 array, with a narrow dummy column (2.2 um MIM) at each end and on the axis and full dummy rows above and below, all plates on vss |
| M1, M2 | one generated cell of ten 5 um fingers in one guard ring on tail: a shorted dummy finger at each end, then M1 M2 M2 M1 in halves of two fingers, each half with its drain on the strip between its fingers |
| M3, M4 | each split in two 2 um devices, A B B A under the pair, mirrored about its axis |
| MZ1 to MZ6 | per side one two-finger hv NMOS cell (inner and outer switch, strips g1, tee1, d1 from the outside in) and one hv PMOS clamp outside it, the g2 side mirrored about the axis |

The ratio of the two input dividers is the column gain, and a 1 V column step moves the rising trip by about 45 ns for each fF of static load (a net that does not follow the gates) that one gate carries more than the other. The gate wiring is therefore built alike for both gates from the geometry, with no length set by hand.
- Each active capacitor unit has one dummy edge beside it at 0.6 um and the unit of the other input at 2.3 um, so both top plates see the same vss.
- The top plates leave through TopMetal1 tabs in the gaps between a CC1 and a CC2 unit, one low and one high, so each gate couples as much to either input as the other gate does.
- Below the array the g1 and g2 straps run between three vss shields (the outer two 1.2 um wide), each from its own riser at the row end to its farthest tab riser, and each spans the mirror image of the other. Every tab riser of either gate runs down to the lower gate strap.
- In the channel above the pair, g1 and g2 run between vss shields (tracks vss, g1, vss, g2, vss) over mirrored spans, and every input gate stub runs up to the farther gate track. In the channel below, g1 and g2 share one track at the two ends of the row, as do the two middle nodes of the T switches.
- The nbias and pbias risers cross the gate straps at mirrored places (x = -12.5 and +12.5 um).
- The dummy fingers' gates reach tail by stubs beside the outer g1 fingers. Tying them to the ring by metal1 instead balanced the tail load but left the outer g1 stubs open to vss and az_h (section 5.10).

The preamp pair's drains sit on the inner strips, so each drain is one strip shared by two fingers of its own device.

The layout's figures are listed below (`signoff run signoff/comparator.toml --only drc,lvs` and `make build/extracted/comparator_wells.spice`, capacitance only).

| figure | value |
|---|---|
| size | 59.5 x 99.6 um (5,926 um2) |
| kit DRC deck | no error (antenna and density rules not run) |
| LVS against the schematic | match |
| wiring capacitance | 190 fF from Magic, 217 fF with the tail well estimate |
| gates g1 and g2 | 33.3 and 32.6 fF, of which 1.84 and 1.80 fF to their own input, 2.9 and 2.2 fF to tail and 5.5 fF between them |
| static load of g1 minus that of g2 | -0.011 fF |
| preamp outputs d1 and d2 | 16.6 and 16.1 fF, of which 3.4 fF to tail each |
| tail well estimate | 101.0 um2, 40.5 um of edge, 26.2 fF |

The kit's Magic rules extract no n-well capacitance, so layout/well_caps.py adds the zero-bias junction of the pair's well on tail and of the vddl wells to Magic's netlist, as for the buffer. The estimate is an upper bound, because the wells sit 1 to 3 V above the substrate.

The estimated 20 fF on col in spice/column.spice stays dropped, because the multiplexer switches meet the comparator at its col strap, which the extraction holds (18.5 fF on col). The 5 fF on comp_out stays, because comp_out leaves the comparator for the column logic on a wire that no drawn block holds.

## 3 Figures before and after drawing

The table below compares the comparator's schematic with its extracted layout. Both sets come from `signoff sim signoff/kloramp.toml BENCH --corner C` on the same tree, the last committed one, before with the comparator's schematic (out folders build/work/comparator/before_offset, before_delay, before_noise and before_inl), and after with only the comparator's layout and its sign-off changes added (after_offset, after_delay, after_noise_noparts and after_inl). In the after runs every bench simulates the extracted comparator with its well junctions, and the kit buffer sg13g2_buf_1 from the kit's layout with capacitance. The other blocks are the same in both: the drawn ramp buffer extracted, and the integrator, the upshift and the test switch from their schematics. adc_noise stopped on the extracted comparator (section 6), so its after figures come from a copy of the bench without the two switch parts, which enter no figure of the row.

| figure | corner | schematic | extracted | unit |
|---|---|---|---|---|
| offset sigma after auto-zero, 30 seeds (comp_offset) | tt | 0.396 | 0.375 | mV |
| delay, rising, from balance (comp_delay) | tt | 36.2 | 57.9 | ns |
| | ss_hot | 46.0 | 73.2 | ns |
| | ss_cold | 34.2 | 57.2 | ns |
| | ff_cold | 28.4 | 44.5 | ns |
| | ff_hot | 39.5 | 58.8 | ns |
| delay, falling, from balance (comp_delay) | tt | 17.7 | 55.0 | ns |
| | ss_hot | 17.6 | 58.6 | ns |
| | ss_cold | 16.8 | 52.2 | ns |
| | ff_cold | 18.0 | 51.4 | ns |
| | ff_hot | 18.8 | 57.6 | ns |
| rising delay change for a 1.0 V column step (comp_delay) | tt | 0.06 | 0.21 | ns |
| temporal noise after CDS (adc_noise) | tt | 0.303 | 0.249 | LSB |
| | ss_hot | 0.340 | 0.277 | LSB |
| INL after CDS, five levels (adc_inl) | tt | 0.0054 | 0.0241 | LSB |
| | ss_hot | 0.0051 | 0.0294 | LSB |
| | ss_cold | 0.0082 | 0.0250 | LSB |
| | ff_cold | 0.0064 | 0.0232 | LSB |
| | ff_hot | 0.0282 | 0.0525 | LSB |

Every row still holds. The delays stay inside the project's own 100 ns at every corner, and the rising delay still moves by less than 1 ns for a 1.0 V column step, so the longer delay is the same in both ramps and drops out in CDS. What is left of that change (0.2 to 0.4 ns) is about 0.02 to 0.04 LSB, which is the rise of INL. The narrower band of the extracted comparator lowers the noise after CDS, both its own and that of the ramp path, which it band-limits. The agreement of latched codes with codes from trip times stays within 0.75 LSB (own limit 1 LSB).

The table above describes the first drawn comparator, before the redraw of section 4.

## 4 Figures before and after the redraw

The table below compares the first drawn comparator (single auto-zero switches, pair in six ringed cells) with the redrawn one (T switches, pair as one array, balanced gate wiring), both extracted with their well junctions. The before figures come from the committed tree before the change, with comp_leak and switch_leak copied into a scratch copy of it, and the after figures from the tree with the change. Each comes from `signoff sim signoff/kloramp.toml comp_delay --corner C`, `signoff sim signoff/kloramp.toml comp_offset --corner tt --samples 30`, `signoff sim signoff/comparator.toml comp_leak --corner C` and `signoff sim signoff/comparator.toml switch_leak --corner ff_hot --samples 30`.

| figure | corner | before | after | limit | unit |
|---|---|---|---|---|---|
| delay, rising, from balance | tt | 57.9 | 59.1 | 100 | ns |
| | ss_hot | 73.2 | 72.2 | 100 | ns |
| | ss_cold | 57.2 | 57.6 | 100 | ns |
| | ff_cold | 44.5 | 48.1 | 100 | ns |
| | ff_hot | 58.8 | 61.6 | 100 | ns |
| delay, falling, from balance | tt | 55.0 | 42.9 | 100 | ns |
| | ss_hot | 58.6 | 46.4 | 100 | ns |
| | ss_cold | 52.2 | 41.0 | 100 | ns |
| | ff_cold | 51.4 | 39.1 | 100 | ns |
| | ff_hot | 57.6 | 44.1 | 100 | ns |
| rising delay change for a 1 V column step | tt | 0.21 | 0.83 | -1 to 1 | ns |
| | ss_hot | 0.23 | 0.87 | -1 to 1 | ns |
| | ss_cold | 0.29 | 0.80 | -1 to 1 | ns |
| | ff_cold | 0.17 | 0.81 | -1 to 1 | ns |
| | ff_hot | -0.42 | 0.89 | -1 to 1 | ns |
| offset sigma after auto-zero, 30 seeds | tt | 0.375 | 0.326 | 2 | mV |
| droop of g1 - g2 over the 55 us hold | tt | 0.39 | 2.69 | 60 | uV |
| | ss_hot | 41.9 | 0.14 | 60 | uV |
| | ss_cold | 1.31 | 2.06 | 60 | uV |
| | ff_cold | 2.14 | 3.02 | 60 | uV |
| | ff_hot | 1,930 | 0.30 | 60 | uV |
| switch leakage, worst of 30 seeds | ff_hot | 25,650 | 18.8 | 240 | fA |

The mean of the rising and falling delays fell by 4 to 7 ns at every corner, because d1 carries 16.6 fF of wiring against 22.4 fF. The two edges moved apart because the redrawn comparator keeps an offset of about 0.8 mV after auto-zero: g1 couples 0.73 fF more to tail than g2 (section 5.10), and the tail moves when the switches open. The offset is the same in both conversions and cancels in CDS.

The switch leakage after the change lies at the resolution of the DC solution (about 20 fA, with the sign of the current changing from one held level to the next), so it shows the leakage to be below that and not its value. At tt and the cold corners both gates rise by 2 to 6 uV over the hold, g1 about twice as much as g2. That drift does not grow with temperature and is not switch leakage.

comp_leak costs 5.3 to 6.3 CPU-seconds a corner (30 s over the five) and switch_leak 36 CPU-seconds for its 30 seeds (`/usr/bin/time` around each `signoff sim`). The 30-seed comp_offset run (234 CPU-seconds) no longer runs in comparator.toml, because kloramp.toml runs the same row on the same extracted netlist.

The planted fault comparator_band_limit_cap draws and netlists CB with the 8.12 um sides of an input unit. Applied to a copy of the tree and built with `make netlists build/extracted/comparator_wells.spice`, it still passes DRC and LVS, and comp_delay at tt on the extracted comparator gives 151.8 ns rising and 98.1 ns falling, so the project's row comparator_rise_delay (100 ns) fails. Its delay change for the column step is 3.4 ns, so comparator_delay_drift fails too.

## 5 Failures met

### 5.1 Tail copied from vb leaves saturation

A tail made of the integrator bias device (2/4 um, two copies) was swept at ss_cold in a DC run of its output characteristic. It needs 0.45 V across it for 5 uA, because the 2/4 um diode runs at about 0.45 V of overdrive. A 10/1 um input device needs 0.84 V of source-gate voltage at ss_cold, so a gate at 1.85 V would leave the tail 0.31 V. The tail is now a copy of an 8/1 um diode near weak inversion (0.2 V needed), and the pair is 20/0.5 um (0.73 V). In comp_delay at ss_cold the gates reach 1.77 V with 0.50 V across the tail.

### 5.2 Decision time too long in the first comp_delay run

With a 37 fF band-limit capacitor and a common-source device half the mirror width, comp_delay gave 46 ns rising and 62 ns falling at tt and 69 ns falling at ff_hot. The preamp output starts each trip from its rail, so the capacitor set a slewing time well beyond the 30 to 40 ns aimed for. In the same run the common-source device carried more than the load current at the auto-zero level, and x rested at 0.39 V during auto-zero. The capacitor is now 7 fF and the common-source device a quarter of the mirror width. The rising delay is 34 to 39 ns at tt, ss_cold and ff_hot, and comp_out rests low through auto-zero.

### 5.3 Balance taken during the switch kick

The first comp_delay post script read the balance at the instant auto-zero opens. The switch charge kicks the column node through its 2 kOhm source by 1.3 mV at that instant, which moved both delays by about 12 ns at tt (15.3 ns rising read where 27.8 ns was right). The balance is now read 10 ns before the release, while the switches are still closed.

### 5.4 Layout: auto-zero edge coupled into one gate

The first clean layout put the az_h strap on the track next to g2 in the channel above the pair. Its extraction gave 1.74 fF from az_h to g2 against 0.62 fF to g1. Shared over about 230 fF on each gate, the 3.3 V edge of az_h then leaves about 16 mV between the two gates when auto-zero opens, and comp_delay stopped at four corners with comp_out low before the falling trip. az_h now keeps the tail strap between itself and the gate straps, and couples 0.28 and 0.22 fF into g1 and g2.

### 5.5 Layout: input dividers apart by 2 %

In the same layout g1 carried 24 fF of wiring against 19 fF on g2, because the two CC1 units left the array through the outer gaps and a long strap while CC2 left through the middle gap. The column side then had 2.1 % less gain than the ramp side, and in comp_delay at tt the ramp tripped 21 mV early after the 1.0 V column step, so the post script stopped with comp_out high before the rising trip. Placing every tab between a CC1 and a CC2 unit, bringing both gates down at mirrored places and lengthening the g2 strap under the array took the rising delay change for the column step from -44 ns, in the first layout that converted, to 0.21 ns at tt.

### 5.6 Layout: kit DRC deck

The first GDS failed five rules of the kit's KLayout deck. The via1 that the script puts on the middle of each strip came within 0.07 um of the gate contact on fingers of 0.5 um and less (M1.b, M2.b), and now sits low on those fingers, 0.36 um tall so that it keeps its end enclosure (M2.c1, V1.c1) and area (M1.d). Straps with a single stub were below the metal3 minimum area (M3.d) and are now at least 0.8 um long, and the bottom-plate via stack of CB got a metal4 pad (M4.d). M4a and M4b stand 0.9 um apart, because next to a mirrored cell the generator's thick-oxide edge lies 0.01 um out of line with its neighbour's (TGO.e).

### 5.7 Single auto-zero switch leaks the floating gate

On the first drawn comparator comp_leak gave 1,930 uV of droop at ff_hot and 41.9 uV at ss_hot against 60 uV, and switch_leak gave 5.1 to 25.7 pA over 30 seeds against 0.24 pA. With the switch lengthened to 2 um in the schematic, comp_leak still gave 95 uV at ff_hot. A DC run of the switch alone with the kit's ff models at 85 C and 1.5 V across it showed why: its channel current falls only from 0.46 pA at 1 um to 0.35 pA at 2 um and 0.11 pA at 8 um. The switches are now T switches with the middle node held at vddl (section 1.1).

### 5.8 Preamp output wiring came from the outer drains

The first layout gave each two-finger half of the pair the order drain, source, drain, so d1 had four strips lined by tail metal and a doubled junction. These notes had blamed the length of the d1 strap, which is worth about 1.3 fF. In the pair as one array each half has its drain on the strip between its two fingers, and d1 carries 16.6 fF of wiring with 3.4 fF to tail, against 22.4 fF with 9.7 fF to tail before.

### 5.9 Layout: gate balance of the redrawn pair

The first clean layout of the pair as one array gave a rising delay change of -26 ns for the 1 V column step at tt, with az_h coupling 0.48 fF into g1 and 0.15 fF into g2. The static load that one gate carries beyond the other moves the change by about 45 ns per fF, found by adding 0.1 fF test capacitors to the extracted netlist: g1 to vss or to d1 gave -4.5 ns, g2 to d2 gave +4.5 ns, g1 to col or ramp +0.5 ns and g1 to tail nothing, because tail follows the gates. The steps below took the change to 0.83 ns at tt.
- vss shields on both sides of each gate strap, and gate stubs of equal length, took az_h to 0.15 and 0.14 fF, but left g1 with 1.06 fF more vss, because the CC1 units stood beside the dummy column and the CC2 units beside each other (-52 ns).
- A narrow dummy column on the axis, with the end columns narrowed to match, gave each unit one dummy edge (-1.8 ns), and the cell became 8 um narrower (59.5 um).
- The nbias and pbias risers crossed g1 and g2 at unrelated places (0.14 fF of them on g1 against 0.07 fF on g2), and now cross at mirrored places (+1.08 ns).
- The outer shields under the array were widened to 1.2 um, so the array above and the bias wiring below no longer reach the gate straps unequally (+0.83 ns). With the gate straps under the array in the other order the change was -0.98 ns.

The hand-set 4 um extension of the g2 strap and the g2 strap end at -6.04 um of the first layout (section 5.5) are gone.

### 5.10 Layout: dummy finger gates

With the dummy fingers' gates tied to their ring by metal1, no tail stub runs beside the outer g1 fingers. The tail load of the gates then matched (2.28 and 2.13 fF) and the two edges came within 3 ns, but the outer g1 stubs, open on one side, took 0.17 fF more vss and 0.07 fF more az_h than g2, and the delay change for the column step was -13.6 ns. The dummy gates reach tail by stubs again, and g1 carries 2.88 fF to tail against 2.15 fF on g2, which costs the offset of section 4 and nothing in the delay change.

## 6 Open items

The delays from balance are 48.1 to 72.2 ns rising and 39.1 to 46.4 ns falling on the extracted comparator, against 30 to 40 ns aimed for. The preamp outputs still carry more than twice CB in wiring (16.6 fF on d1), and CB is already near the smallest cap_cmim (2 um sides, 6.3 fF).

The delay change for the 1 V column step is 0.80 to 0.89 ns against the row's 1 ns, so about 0.003 fF of static imbalance between the gates is left as margin. About 0.01 fF of extra vss on g2 in the extraction has not been traced to a place in the layout.

adc_noise read the thermal noise of the two auto-zero switches by their instance names (xcmp.xmz1, xcmp.xmz2), which the extracted netlist does not keep, so the bench stopped on the drawn comparator with 'no such vector part_az1_switch'. The bench no longer reads those two parts. Their sanity check (positive thermal noise of each switch) is therefore not run on the extracted comparator. On the schematic it gave 0.004 to 0.007 LSB for each switch at the five corners (doc/notes/noise.md, section 3).

The mean offset is 1.01 mV on the schematic, 0.30 mV on the first drawn comparator and 1.02 mV on the redrawn one (comp_offset, 30 seeds at tt). It comes from the trip level of the second stage, 1.6 uA of load against 1.0 uA at the auto-zero level, is the same in both conversions and cancels in CDS.

The whole-circuit figures (INL, noise after CDS, code agreement) were not rerun on the redrawn comparator. Neither was the noise of the T switches in adc_noise, whose operating point closes each gate onto its drain through two switches in series.
