v {xschem version=3.4.7 file_version=1.2}
T {* ---------------------------------------------------------------------------
* comparator.sch
* Auto-zeroed two-stage column comparator
* ---------------------------------------------------------------------------} -200 -450 0 0 0.3 0.3 {}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -250 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -210 0 0 {name=p2 lab=vddl}
C {iopin.sym} -200 -170 0 0 {name=p3 lab=vss}
C {ipin.sym} -200 -130 0 0 {name=p4 lab=col}
C {ipin.sym} -200 -90 0 0 {name=p5 lab=ramp}
C {ipin.sym} -200 -50 0 0 {name=p6 lab=az_h}
C {ipin.sym} -200 -10 0 0 {name=p7 lab=vb}
C {opin.sym} -200 30 0 0 {name=p8 lab=comp_out}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -100 0 0 {name=MB1 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -70 0 1 {name=l1 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 80 -100 0 0 {name=l2 sig_type=std_logic lab=vb}
C {lab_pin.sym} 120 -130 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -100 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {MB1: Half-width copy of the integrator bias diode, 1.3 uA} 190 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -100 0 0 {name=MB2 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l5 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 780 -100 0 0 {name=l6 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 820 -70 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -100 0 1 {name=l8 sig_type=std_logic lab=vss}
T {MB2: NMOS bias diode, long L for matching} 890 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -100 0 0 {name=MB3 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 1 {name=l9 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1480 -100 0 0 {name=l10 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1520 -70 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 -100 0 1 {name=l12 sig_type=std_logic lab=vss}
T {MB3: 1.4 uA into the tail bias diode} 1590 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -100 0 0 {name=MB4 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -70 0 1 {name=l13 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2180 -100 0 0 {name=l14 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2220 -130 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 -100 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {MB4: Wide tail bias diode near weak inversion, so the tail saturates at 0.2 V} 2290 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 200 0 0 {name=MB5 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l17 sig_type=std_logic lab=vbl}
C {lab_pin.sym} 80 200 0 0 {name=l18 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 120 230 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 200 0 1 {name=l20 sig_type=std_logic lab=vss}
T {MB5: 0.8 uA into the vddl load bias diode} 190 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MB6 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=l21 sig_type=std_logic lab=vbl}
C {lab_pin.sym} 780 200 0 0 {name=l22 sig_type=std_logic lab=vbl}
C {lab_pin.sym} 820 170 0 1 {name=l23 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 820 200 0 1 {name=l24 sig_type=std_logic lab=vddl}
T {MB6: Load bias diode referenced to vddl} 890 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 200 0 0 {name=MT l=1u w=8u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 230 0 1 {name=l25 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1480 200 0 0 {name=l26 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1520 170 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 200 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {MT: Tail, 5.7 uA, four copies of the bias diode} 1590 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 200 0 0 {name=M1 l=0.5u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 230 0 1 {name=l29 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2180 200 0 0 {name=l30 sig_type=std_logic lab=g1}
C {lab_pin.sym} 2220 170 0 1 {name=l31 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2220 200 0 1 {name=l32 sig_type=std_logic lab=tail}
T {M1: Column-side input, wide and short for 0.73 V source-gate at ss_cold, so gates reach 1.85 V; body on the tail} 2290 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 500 0 0 {name=M2 l=0.5u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 530 0 1 {name=l33 sig_type=std_logic lab=d2}
C {lab_pin.sym} 80 500 0 0 {name=l34 sig_type=std_logic lab=g2}
C {lab_pin.sym} 120 470 0 1 {name=l35 sig_type=std_logic lab=tail}
C {lab_pin.sym} 120 500 0 1 {name=l36 sig_type=std_logic lab=tail}
T {M2: Ramp-side input, matched to M1, both drawn as halves A B B A between shorted dummies} 190 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 500 0 0 {name=M3 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l37 sig_type=std_logic lab=d1}
C {lab_pin.sym} 780 500 0 0 {name=l38 sig_type=std_logic lab=d2}
C {lab_pin.sym} 820 530 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 500 0 1 {name=l40 sig_type=std_logic lab=vss}
T {M3: Mirror output on d1, long L for preamp gain} 890 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 500 0 0 {name=M4 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 1 {name=l41 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1480 500 0 0 {name=l42 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1520 530 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 500 0 1 {name=l44 sig_type=std_logic lab=vss}
T {M4: Mirror diode on the ramp side, so d1 rises with the ramp} 1590 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 500 0 0 {name=CC1 model=cap_cmim w=8.12u l=8.12u m=2 spiceprefix=X}
C {lab_pin.sym} 2200 470 0 1 {name=l45 sig_type=std_logic lab=g1}
C {lab_pin.sym} 2200 530 0 1 {name=l46 sig_type=std_logic lab=col}
T {CC1: Input capacitor, 200 fF as two 8.12 um units: 0.14 mV kT/C, injection mismatch far below 1 mV} 2290 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 800 0 0 {name=CC2 model=cap_cmim w=8.12u l=8.12u m=2 spiceprefix=X}
C {lab_pin.sym} 100 770 0 1 {name=l47 sig_type=std_logic lab=g2}
C {lab_pin.sym} 100 830 0 1 {name=l48 sig_type=std_logic lab=ramp}
T {CC2: Input capacitor matched to CC1, its units in common centroid with those of CC1} 190 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 800 0 0 {name=MZ1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l49 sig_type=std_logic lab=g1}
C {lab_pin.sym} 780 800 0 0 {name=l50 sig_type=std_logic lab=az_h}
C {lab_pin.sym} 820 830 0 1 {name=l51 sig_type=std_logic lab=tee1}
C {lab_pin.sym} 820 800 0 1 {name=l52 sig_type=std_logic lab=vss}
T {MZ1: Inner auto-zero switch on g1; once open, tee1 sits at vddl above it, so its gate-source voltage is negative} 890 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 800 0 0 {name=MZ2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 770 0 1 {name=l53 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1480 800 0 0 {name=l54 sig_type=std_logic lab=az_h}
C {lab_pin.sym} 1520 830 0 1 {name=l55 sig_type=std_logic lab=tee2}
C {lab_pin.sym} 1520 800 0 1 {name=l56 sig_type=std_logic lab=vss}
T {MZ2: Inner auto-zero switch on g2, identical to MZ1, so the injected charges match} 1590 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 800 0 0 {name=CB model=cap_cmim w=2.2u l=2.2u m=1 spiceprefix=X}
C {lab_pin.sym} 2200 770 0 1 {name=l57 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2200 830 0 1 {name=l58 sig_type=std_logic lab=vss}
T {CB: 7 fF band limit on d1 against preamp noise; the drawn d1 wiring adds about 17 fF} 2290 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1100 0 0 {name=M5 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1070 0 1 {name=l59 sig_type=std_logic lab=cs}
C {lab_pin.sym} 80 1100 0 0 {name=l60 sig_type=std_logic lab=d1}
C {lab_pin.sym} 120 1130 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 1100 0 1 {name=l62 sig_type=std_logic lab=vss}
T {M5: Common source, a quarter of M3: 1.0 uA at the auto-zero level against 1.6 uA of load, so comp_out rests low} 190 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1100 0 0 {name=M6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1070 0 1 {name=l63 sig_type=std_logic lab=x}
C {lab_pin.sym} 780 1100 0 0 {name=l64 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 820 1130 0 1 {name=l65 sig_type=std_logic lab=cs}
C {lab_pin.sym} 820 1100 0 1 {name=l66 sig_type=std_logic lab=vss}
T {M6: Cascode, gate at vddl, keeps x inside the vddl domain; narrow to keep x light} 890 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1100 0 0 {name=M7 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1130 0 1 {name=l67 sig_type=std_logic lab=x}
C {lab_pin.sym} 1480 1100 0 0 {name=l68 sig_type=std_logic lab=vbl}
C {lab_pin.sym} 1520 1070 0 1 {name=l69 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 1520 1100 0 1 {name=l70 sig_type=std_logic lab=vddl}
T {M7: Load, twice MB6, 1.6 uA, pulls x fully to vddl} 1590 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1100 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1070 0 1 {name=l71 sig_type=std_logic lab=comp_out}
C {lab_pin.sym} 2180 1100 0 0 {name=l72 sig_type=std_logic lab=x}
C {lab_pin.sym} 2220 1130 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 1100 0 1 {name=l74 sig_type=std_logic lab=vss}
T {M8: Output inverter, minimum size into one kit buffer} 2290 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1400 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1430 0 1 {name=l75 sig_type=std_logic lab=comp_out}
C {lab_pin.sym} 80 1400 0 0 {name=l76 sig_type=std_logic lab=x}
C {lab_pin.sym} 120 1370 0 1 {name=l77 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 120 1400 0 1 {name=l78 sig_type=std_logic lab=vddl}
T {M9: Output inverter, P wider for equal edges} 190 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1400 0 0 {name=MZ3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1370 0 1 {name=LMZ3d sig_type=std_logic lab=tee1}
C {lab_pin.sym} 780 1400 0 0 {name=LMZ3g sig_type=std_logic lab=az_h}
C {lab_pin.sym} 820 1430 0 1 {name=LMZ3s sig_type=std_logic lab=d1}
C {lab_pin.sym} 820 1400 0 1 {name=LMZ3b sig_type=std_logic lab=vss}
T {MZ3: Outer auto-zero switch between tee1 and d1} 890 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1400 0 0 {name=MZ4 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1370 0 1 {name=LMZ4d sig_type=std_logic lab=tee2}
C {lab_pin.sym} 1480 1400 0 0 {name=LMZ4g sig_type=std_logic lab=az_h}
C {lab_pin.sym} 1520 1430 0 1 {name=LMZ4s sig_type=std_logic lab=d2}
C {lab_pin.sym} 1520 1400 0 1 {name=LMZ4b sig_type=std_logic lab=vss}
T {MZ4: Outer auto-zero switch, identical to MZ3} 1590 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 1400 0 0 {name=MZ5 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1430 0 1 {name=LMZ5d sig_type=std_logic lab=tee1}
C {lab_pin.sym} 2180 1400 0 0 {name=LMZ5g sig_type=std_logic lab=az_h}
C {lab_pin.sym} 2220 1370 0 1 {name=LMZ5s sig_type=std_logic lab=vddl}
C {lab_pin.sym} 2220 1400 0 1 {name=LMZ5b sig_type=std_logic lab=vddl}
T {MZ5: Holds tee1 at vddl while auto-zero is open; it turns on only below vddl less its threshold, after MZ1 and MZ3 are off} 2290 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1700 0 0 {name=MZ6 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1730 0 1 {name=LMZ6d sig_type=std_logic lab=tee2}
C {lab_pin.sym} 80 1700 0 0 {name=LMZ6g sig_type=std_logic lab=az_h}
C {lab_pin.sym} 120 1670 0 1 {name=LMZ6s sig_type=std_logic lab=vddl}
C {lab_pin.sym} 120 1700 0 1 {name=LMZ6b sig_type=std_logic lab=vddl}
T {MZ6: Holds tee2 at vddl, identical to MZ5} 190 1660 0 0 0.2 0.2 {}
