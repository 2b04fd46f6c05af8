v {xschem version=3.4.8RC file_version=1.3}
T {---------------------------------------------------------------------------
upshift.sch
Level shifter from vddl to vdd
---------------------------------------------------------------------------} 0 -200 0 0 0.3 0.3 {font=monospace}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 40 0 0 {name=p2 lab=vddl}
C {iopin.sym} 0 80 0 0 {name=p3 lab=vss}
C {ipin.sym} 0 120 0 0 {name=p4 lab=in}
C {opin.sym} 0 160 0 0 {name=p5 lab=out}
C {opin.sym} 0 200 0 0 {name=p6 lab=out_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MN0 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l1 lab=in_b}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 320 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l4 lab=vss}
T {input inverter on vddl} 260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 0 0 0 {name=MP0 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 30 0 0 {name=l5 lab=in_b}
C {lab_pin.sym} 540 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 580 -30 0 0 {name=l7 lab=vddl}
C {lab_pin.sym} 580 0 0 0 {name=l8 lab=vddl}
T {input inverter on vddl} 520 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 0 0 0 {name=MN1 w=20u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 840 -30 0 0 {name=l9 lab=out_b}
C {lab_pin.sym} 800 0 0 0 {name=l10 lab=in}
C {lab_pin.sym} 840 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 840 0 0 0 {name=l12 lab=vss}
T {pull-down, 40:1 over the pmos, 2.7 pF row at vddl 1.08 V} 780 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 0 0 0 {name=MN2 w=20u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l13 lab=out}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=in_b}
C {lab_pin.sym} 1100 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1100 0 0 0 {name=l16 lab=vss}
T {pull-down, 40:1 over the pmos, 2.7 pF row at vddl 1.08 V} 1040 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 0 0 0 {name=MP1 w=0.5u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 30 0 0 {name=l17 lab=out}
C {lab_pin.sym} 1320 0 0 0 {name=l18 lab=out_b}
C {lab_pin.sym} 1360 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1360 0 0 0 {name=l20 lab=vdd}
T {weak cross-coupled load} 1300 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MP2 w=0.5u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l21 lab=out_b}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=out}
C {lab_pin.sym} 1620 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=vdd}
T {weak cross-coupled load} 1560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 260 0 0 {name=C0 w=5e-6 l=5e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 300 230 0 0 {name=l25 lab=out_b}
C {lab_pin.sym} 300 290 0 0 {name=l26 lab=vdd}
T {40 fF lifts out_b with vdd at power-up} 260 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 260 0 0 {name=C1 w=5e-6 l=5e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 560 230 0 0 {name=l27 lab=out}
C {lab_pin.sym} 560 290 0 0 {name=l28 lab=vss}
T {40 fF holds out low at power-up} 520 310 0 0 0.2 0.2 {}
