v {xschem version=3.4.8RC file_version=1.3}
T {---------------------------------------------------------------------------
test_switch.sch
High-voltage transmission gate
---------------------------------------------------------------------------} 0 -200 0 0 0.3 0.3 {font=monospace}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=a}
C {iopin.sym} 0 40 0 0 {name=p2 lab=b}
C {ipin.sym} 0 80 0 0 {name=p3 lab=en}
C {ipin.sym} 0 120 0 0 {name=p4 lab=en_b}
C {iopin.sym} 0 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} 0 200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MN0 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l1 lab=a}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 320 30 0 0 {name=l3 lab=b}
C {lab_pin.sym} 320 0 0 0 {name=l4 lab=vss}
T {on-resistance about 1 kOhm at 1 V} 260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 0 0 0 {name=MP0 w=4u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 30 0 0 {name=l5 lab=a}
C {lab_pin.sym} 540 0 0 0 {name=l6 lab=en_b}
C {lab_pin.sym} 580 -30 0 0 {name=l7 lab=b}
C {lab_pin.sym} 580 0 0 0 {name=l8 lab=vdd}
T {twice the nmos for the upper levels} 520 50 0 0 0.2 0.2 {}
