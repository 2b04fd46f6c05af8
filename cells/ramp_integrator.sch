v {xschem version=3.4.8RC file_version=1.3}
T {---------------------------------------------------------------------------
ramp_integrator.sch
Ramp integrator with V0 follower and bias
---------------------------------------------------------------------------} 0 -200 0 0 0.3 0.3 {font=monospace}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 40 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 80 0 0 {name=p3 lab=ibias}
C {ipin.sym} 0 120 0 0 {name=p4 lab=int_rst_h}
C {opin.sym} 0 160 0 0 {name=p5 lab=ramp_int}
C {opin.sym} 0 200 0 0 {name=p6 lab=v0}
C {iopin.sym} 0 240 0 0 {name=p7 lab=ib_buf}
C {opin.sym} 0 280 0 0 {name=p8 lab=vb_col}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MN0 w=4u l=8u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 320 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l4 lab=vss}
T {input diode, 4 units for 10 uA, long L for low flicker} 260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 0 0 0 {name=MN1 w=4u l=8u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -30 0 0 {name=l5 lab=ib_buf}
C {lab_pin.sym} 540 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 580 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l8 lab=vss}
T {10 uA to the buffer bias} 520 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 0 0 0 {name=MN2 w=4u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 840 -30 0 0 {name=l9 lab=vb_col}
C {lab_pin.sym} 800 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 840 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 840 0 0 0 {name=l12 lab=vss}
T {2.5 uA column bias leg} 780 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 0 0 0 {name=MN3 w=4u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l13 lab=vbr}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 1100 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1100 0 0 0 {name=l16 lab=vss}
T {2.5 uA ramp mirror leg} 1040 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 0 0 0 {name=MN4 w=4u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 -30 0 0 {name=l17 lab=vcas}
C {lab_pin.sym} 1320 0 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 1360 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1360 0 0 0 {name=l20 lab=vss}
T {2.5 uA cascode bias leg} 1300 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MN5 w=4u l=8u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 lab=v0}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} 1620 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=vss}
T {20 uA follower sink, 0.2 V headroom} 1560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 260 0 0 {name=MP0 w=2u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 290 0 0 {name=l25 lab=vb_col}
C {lab_pin.sym} 280 260 0 0 {name=l26 lab=vb_col}
C {lab_pin.sym} 320 230 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 320 260 0 0 {name=l28 lab=vdd}
T {column bias diode, 2.5 uA} 260 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 260 0 0 {name=MP1 w=5.28u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 290 0 0 {name=l29 lab=vbr}
C {lab_pin.sym} 540 260 0 0 {name=l30 lab=vbr}
C {lab_pin.sym} 580 230 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 580 260 0 0 {name=l32 lab=vdd}
T {ramp diode, sized for 0.977 uA in the source} 520 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 260 0 0 {name=MP2 w=2u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 840 290 0 0 {name=l33 lab=src}
C {lab_pin.sym} 800 260 0 0 {name=l34 lab=vbr}
C {lab_pin.sym} 840 230 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 840 260 0 0 {name=l36 lab=vdd}
T {ramp source 0.977 uA, long L for noise} 780 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 260 0 0 {name=MP3 w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 290 0 0 {name=l37 lab=ramp_int}
C {lab_pin.sym} 1060 260 0 0 {name=l38 lab=vcas}
C {lab_pin.sym} 1100 230 0 0 {name=l39 lab=src}
C {lab_pin.sym} 1100 260 0 0 {name=l40 lab=vdd}
T {cascode keeps the source output resistance high} 1040 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 260 0 0 {name=MP4 w=1u l=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 290 0 0 {name=l41 lab=vcas}
C {lab_pin.sym} 1320 260 0 0 {name=l42 lab=vcas}
C {lab_pin.sym} 1360 230 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1360 260 0 0 {name=l44 lab=vdd}
T {weak diode sets 0.6 V on the source} 1300 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 260 0 0 {name=MN9 w=4u l=8u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 0 {name=l45 lab=vbv}
C {lab_pin.sym} 1580 260 0 0 {name=l46 lab=ibias}
C {lab_pin.sym} 1620 290 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1620 260 0 0 {name=l48 lab=vss}
T {5 uA for the V0 reference} 1560 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 520 0 0 {name=MP6 w=4u l=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 550 0 0 {name=l49 lab=vbv}
C {lab_pin.sym} 280 520 0 0 {name=l50 lab=vbv}
C {lab_pin.sym} 320 490 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 320 520 0 0 {name=l52 lab=vdd}
T {own diode, large area for low flicker on V0} 260 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 520 0 0 {name=MP5 w=4u l=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 550 0 0 {name=l53 lab=vref}
C {lab_pin.sym} 540 520 0 0 {name=l54 lab=vbv}
C {lab_pin.sym} 580 490 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 580 520 0 0 {name=l56 lab=vdd}
T {5 uA into the V0 reference} 520 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 520 0 0 {name=MN6 w=10u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 840 490 0 0 {name=l57 lab=vref}
C {lab_pin.sym} 800 520 0 0 {name=l58 lab=vref}
C {lab_pin.sym} 840 550 0 0 {name=l59 lab=vr0}
C {lab_pin.sym} 840 520 0 0 {name=l60 lab=vss}
T {reference diode, a quarter of the follower} 780 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 520 0 0 {name=R0 w=0.5e-6 l=170e-6 b=0 m=1 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 1080 490 0 0 {name=l61 lab=vr0}
C {lab_pin.sym} 1080 550 0 0 {name=l62 lab=vss}
T {87 kOhm sets V0 = 0.45 V at 5 uA} 1040 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1340 520 0 0 {name=R1 w=0.5e-6 l=150e-6 b=0 m=1 model=rhigh spiceprefix=X body=vss}
C {lab_pin.sym} 1340 490 0 0 {name=l63 lab=vref}
C {lab_pin.sym} 1340 550 0 0 {name=l64 lab=vref_f}
T {reference filter, 160 kHz with C1} 1300 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 520 0 0 {name=C1 w=36e-6 l=36e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1600 490 0 0 {name=l65 lab=vref_f}
C {lab_pin.sym} 1600 550 0 0 {name=l66 lab=vss}
T {2 pF filter capacitor} 1560 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 780 0 0 {name=MN7 w=40u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 750 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 280 780 0 0 {name=l68 lab=vref_f}
C {lab_pin.sym} 320 810 0 0 {name=l69 lab=v0}
C {lab_pin.sym} 320 780 0 0 {name=l70 lab=vss}
T {V0 follower, 1/gm under 5 kOhm at 20 uA} 260 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 780 0 0 {name=MN8 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 750 0 0 {name=l71 lab=ramp_int}
C {lab_pin.sym} 540 780 0 0 {name=l72 lab=int_rst_h}
C {lab_pin.sym} 580 810 0 0 {name=l73 lab=v0}
C {lab_pin.sym} 580 780 0 0 {name=l74 lab=vss}
T {reset switch, 0.5 kOhm gives 5 ns with C_int} 520 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 820 780 0 0 {name=C0 w=40.8e-6 l=40.8e-6 m=4 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 820 750 0 0 {name=l75 lab=ramp_int}
C {lab_pin.sym} 820 810 0 0 {name=l76 lab=v0}
T {C_int 10 pF, top plate on ramp_int} 780 830 0 0 0.2 0.2 {}
