<!--
  ---------------------------------------------------------------------------
  comparator.md
  Column comparator design notes
  ---------------------------------------------------------------------------
-->

# Column comparator

## 1 Design

The comparator is AC-coupled through two 200 fF cap_cmim capacitors into a PMOS pair (20/0.5 um, body on the tail) with an NMOS mirror load. The mirror diode sits on the ramp side, so the preamp output d1 rises with the ramp. Two identical hv NMOS switches close each input gate onto its own drain during auto-zero. The tail (5.7 uA) is a copy of a wide bias diode near weak inversion, fed from vb through an NMOS mirror, so it stays saturated down to about 0.2 V. A 7 fF cap_cmim on d1 sets the decision time. The second stage is an hv NMOS common-source device under an hv NMOS cascode with its gate at vddl, an lv PMOS load on vddl biased from the same NMOS mirror, and an lv inverter. At the auto-zero level the common-source device carries about 1.0 uA against 1.6 uA of load, so comp_out rests low.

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

## 2 Failures met

### 2.1 Tail copied from vb leaves saturation

A tail made of the integrator bias device (2/4 um, two copies) was swept at ss_cold in a DC run of its output characteristic. It needs 0.45 V across it for 5 uA, because the 2/4 um diode runs at about 0.45 V of overdrive. A 10/1 um input device needs 0.84 V of source-gate voltage at ss_cold, so a gate at 1.85 V would leave the tail 0.31 V. The tail is now a copy of an 8/1 um diode near weak inversion (0.2 V needed), and the pair is 20/0.5 um (0.73 V). In comp_delay at ss_cold the gates reach 1.77 V with 0.50 V across the tail.

### 2.2 Decision time too long in the first comp_delay run

With a 37 fF band-limit capacitor and a common-source device half the mirror width, comp_delay gave 46 ns rising and 62 ns falling at tt and 69 ns falling at ff_hot. The preamp output starts each trip from its rail, so the capacitor set a slewing time well beyond the 30 to 40 ns aimed for. In the same run the common-source device carried more than the load current at the auto-zero level, and x rested at 0.39 V during auto-zero. The capacitor is now 7 fF and the common-source device a quarter of the mirror width. The rising delay is 34 to 39 ns at tt, ss_cold and ff_hot, and comp_out rests low through auto-zero.

### 2.3 Balance taken during the switch kick

The first comp_delay post script read the balance at the instant auto-zero opens. The switch charge kicks the column node through its 2 kOhm source by 1.3 mV at that instant, which moved both delays by about 12 ns at tt (15.3 ns rising read where 27.8 ns was right). The balance is now read 10 ns before the release, while the switches are still closed.

## 3 Open items

The rising delay from balance spreads with temperature, from 28.4 ns at ff_cold to 46.1 ns at ss_hot, against the 30 to 40 ns aimed for. The band limit is a fixed capacitor and the preamp runs near weak inversion, so gm over current falls with temperature. The change of the rising delay for a 1.0 V column step stays within 1.0 ns at every corner.

The mean offset of about 1 mV comes from the trip level of the second stage, 1.6 uA of load against 1.0 uA at the auto-zero level. It is the same in both conversions and cancels in CDS.
