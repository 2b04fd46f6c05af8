v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------------------------------------------
ramp_buffer.sch
Class-AB ramp buffer with slew-rate enhancement
---------------------------------------------------------------------------} 0 -260 0 0 0.3 0.3 {font=monospace}
C {iopin.sym} 0 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 40 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 80 0 0 {name=p3 lab=inp}
C {ipin.sym} 0 120 0 0 {name=p4 lab=inn}
C {opin.sym} 0 160 0 0 {name=p5 lab=out}
C {iopin.sym} 0 200 0 0 {name=p6 lab=ib}
T {Bias from ib} 200 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MBD l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 320 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l4 lab=vdd}
T {ib diode, takes the 10 uA sunk by the integrator} 240 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MBN0 l=2u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l5 lab=bn}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 620 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=vdd}
T {5 uA leg into the NMOS bias diode} 540 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MBN l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l9 lab=bn}
C {lab_pin.sym} 880 0 0 0 {name=l10 lab=bn}
C {lab_pin.sym} 920 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l12 lab=vss}
T {NMOS bias diode, 5 uA} 840 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MBC0 l=2u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l13 lab=bc}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=ib}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
T {2.5 uA cascode bias leg} 1140 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=MBC l=6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l17 lab=bc}
C {lab_pin.sym} 1480 0 0 0 {name=l18 lab=bc}
C {lab_pin.sym} 1520 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l20 lab=vss}
T {weak diode puts the folding nodes near 0.35 V} 1440 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=MBA0 l=2u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l21 lab=abn}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=ib}
C {lab_pin.sym} 1820 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1820 0 0 0 {name=l24 lab=vdd}
T {5 uA into the NMOS class-AB stack} 1740 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=MRN2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l25 lab=abn}
C {lab_pin.sym} 2080 0 0 0 {name=l26 lab=abn}
C {lab_pin.sym} 2120 30 0 0 {name=l27 lab=rn}
C {lab_pin.sym} 2120 0 0 0 {name=l28 lab=vss}
T {replica of MABN} 2040 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=MRN1 l=0.5u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l29 lab=rn}
C {lab_pin.sym} 2380 0 0 0 {name=l30 lab=rn}
C {lab_pin.sym} 2420 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 2420 0 0 0 {name=l32 lab=vss}
T {replica of MOUTN at 1/10 width} 2340 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 0 0 0 {name=MRP1 l=0.5u w=15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 30 0 0 {name=l33 lab=rp}
C {lab_pin.sym} 2680 0 0 0 {name=l34 lab=rp}
C {lab_pin.sym} 2720 -30 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 2720 0 0 0 {name=l36 lab=vdd}
T {replica of MOUTP at 1/10 width} 2640 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 0 0 0 {name=MRP2 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 30 0 0 {name=l37 lab=abp}
C {lab_pin.sym} 2980 0 0 0 {name=l38 lab=abp}
C {lab_pin.sym} 3020 -30 0 0 {name=l39 lab=rp}
C {lab_pin.sym} 3020 0 0 0 {name=l40 lab=vdd}
T {replica of MABP} 2940 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 0 0 0 {name=MBA1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 -30 0 0 {name=l41 lab=abp}
C {lab_pin.sym} 3280 0 0 0 {name=l42 lab=bn}
C {lab_pin.sym} 3320 30 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 3320 0 0 0 {name=l44 lab=vss}
T {5 uA out of the PMOS class-AB stack} 3240 50 0 0 0.15 0.15 {}
T {Input stage} 200 200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 320 0 0 {name=MTAIL l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 350 0 0 {name=l45 lab=tail}
C {lab_pin.sym} 280 320 0 0 {name=l46 lab=ib}
C {lab_pin.sym} 320 290 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 320 320 0 0 {name=l48 lab=vdd}
T {20 uA tail, sets the main slew current} 240 370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 320 0 0 {name=MIN1 l=1u w=60u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 350 0 0 {name=l49 lab=f1}
C {lab_pin.sym} 580 320 0 0 {name=l50 lab=inn}
C {lab_pin.sym} 620 290 0 0 {name=l51 lab=tail}
C {lab_pin.sym} 620 320 0 0 {name=l52 lab=tail}
T {wide for gm near weak inversion and low Vsg} 540 370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 320 0 0 {name=MIN2 l=1u w=60u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 350 0 0 {name=l53 lab=f2}
C {lab_pin.sym} 880 320 0 0 {name=l54 lab=inp}
C {lab_pin.sym} 920 290 0 0 {name=l55 lab=tail}
C {lab_pin.sym} 920 320 0 0 {name=l56 lab=tail}
T {matched to MIN1} 840 370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 320 0 0 {name=MSINK1 l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 290 0 0 {name=l57 lab=f1}
C {lab_pin.sym} 1180 320 0 0 {name=l58 lab=bn}
C {lab_pin.sym} 1220 350 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1220 320 0 0 {name=l60 lab=vss}
T {20 uA, tail share plus 10 uA branch} 1140 370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 320 0 0 {name=MSINK2 l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 290 0 0 {name=l61 lab=f2}
C {lab_pin.sym} 1480 320 0 0 {name=l62 lab=bn}
C {lab_pin.sym} 1520 350 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1520 320 0 0 {name=l64 lab=vss}
T {matched to MSINK1} 1440 370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 320 0 0 {name=MCAS1 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 290 0 0 {name=l65 lab=a1}
C {lab_pin.sym} 1780 320 0 0 {name=l66 lab=bc}
C {lab_pin.sym} 1820 350 0 0 {name=l67 lab=f1}
C {lab_pin.sym} 1820 320 0 0 {name=l68 lab=vss}
T {folding cascode} 1740 370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 320 0 0 {name=MCAS2 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 290 0 0 {name=l69 lab=gn}
C {lab_pin.sym} 2080 320 0 0 {name=l70 lab=bc}
C {lab_pin.sym} 2120 350 0 0 {name=l71 lab=f2}
C {lab_pin.sym} 2120 320 0 0 {name=l72 lab=vss}
T {folding cascode, drives gn} 2040 370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 320 0 0 {name=MTOP1 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 350 0 0 {name=l73 lab=a1}
C {lab_pin.sym} 2380 320 0 0 {name=l74 lab=a1}
C {lab_pin.sym} 2420 290 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 2420 320 0 0 {name=l76 lab=vdd}
T {10 uA mirror diode, long L for gain} 2340 370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 320 0 0 {name=MTOP2 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 350 0 0 {name=l77 lab=gp}
C {lab_pin.sym} 2680 320 0 0 {name=l78 lab=a1}
C {lab_pin.sym} 2720 290 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 2720 320 0 0 {name=l80 lab=vdd}
T {mirror output, drives gp} 2640 370 0 0 0.15 0.15 {}
T {Class-AB control and output} 200 520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 640 0 0 {name=MABP l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 670 0 0 {name=l81 lab=gn}
C {lab_pin.sym} 280 640 0 0 {name=l82 lab=abp}
C {lab_pin.sym} 320 610 0 0 {name=l83 lab=gp}
C {lab_pin.sym} 320 640 0 0 {name=l84 lab=vdd}
T {floating class-AB pair, PMOS side} 240 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 640 0 0 {name=MABN l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 610 0 0 {name=l85 lab=gp}
C {lab_pin.sym} 580 640 0 0 {name=l86 lab=abn}
C {lab_pin.sym} 620 670 0 0 {name=l87 lab=gn}
C {lab_pin.sym} 620 640 0 0 {name=l88 lab=vss}
T {floating class-AB pair, NMOS side} 540 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 640 0 0 {name=MOUTP l=0.5u w=150u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 670 0 0 {name=l89 lab=out}
C {lab_pin.sym} 880 640 0 0 {name=l90 lab=gp}
C {lab_pin.sym} 920 610 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 920 640 0 0 {name=l92 lab=vdd}
T {75 uA quiescent, output pole near 27 MHz at 12 pF} 840 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 640 0 0 {name=MOUTN l=0.5u w=60u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 610 0 0 {name=l93 lab=out}
C {lab_pin.sym} 1180 640 0 0 {name=l94 lab=gn}
C {lab_pin.sym} 1220 670 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1220 640 0 0 {name=l96 lab=vss}
T {75 uA quiescent, gm close to MOUTP, 6 um fingers as MRN1} 1140 690 0 0 0.15 0.15 {}
T {SRE half sensing a falling error} 200 840 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 960 0 0 {name=MFOLA l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 990 0 0 {name=l97 lab=xa}
C {lab_pin.sym} 280 960 0 0 {name=l98 lab=inn}
C {lab_pin.sym} 320 930 0 0 {name=l99 lab=na}
C {lab_pin.sym} 320 960 0 0 {name=l100 lab=na}
T {follower of inn at 2 uA, deep weak inversion} 240 1010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 960 0 0 {name=MFVA l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 990 0 0 {name=l101 lab=na}
C {lab_pin.sym} 580 960 0 0 {name=l102 lab=ya}
C {lab_pin.sym} 620 930 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 620 960 0 0 {name=l104 lab=vdd}
T {flipped follower source, delivers the SRE current} 540 1010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 960 0 0 {name=MFCA l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 930 0 0 {name=l105 lab=ya}
C {lab_pin.sym} 880 960 0 0 {name=l106 lab=bc}
C {lab_pin.sym} 920 990 0 0 {name=l107 lab=xa}
C {lab_pin.sym} 920 960 0 0 {name=l108 lab=vss}
T {folds the follower current to the loop node ya} 840 1010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 960 0 0 {name=MFKA l=2u w=3.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 930 0 0 {name=l109 lab=xa}
C {lab_pin.sym} 1180 960 0 0 {name=l110 lab=bn}
C {lab_pin.sym} 1220 990 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1220 960 0 0 {name=l112 lab=vss}
T {4 uA, follower plus fold current} 1140 1010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 960 0 0 {name=MFLA l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 990 0 0 {name=l113 lab=ya}
C {lab_pin.sym} 1480 960 0 0 {name=l114 lab=ib}
C {lab_pin.sym} 1520 930 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1520 960 0 0 {name=l116 lab=vdd}
T {2 uA fold load} 1440 1010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 960 0 0 {name=MSREA l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 990 0 0 {name=l117 lab=sre_fall}
C {lab_pin.sym} 1780 960 0 0 {name=l118 lab=inp}
C {lab_pin.sym} 1820 930 0 0 {name=l119 lab=na}
C {lab_pin.sym} 1820 960 0 0 {name=l120 lab=na}
T {1/10 of MFOLA, 0.2 uA at balance, square law beyond} 1740 1010 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2100 960 0 0 {name=CYA w=18.2e-6 l=18.2e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2100 930 0 0 {name=l185 lab=ya}
C {lab_pin.sym} 2100 990 0 0 {name=l186 lab=vdd}
T {0.5 pF makes ya the follower loop's dominant pole, which oscillated near 60 MHz at the cold corners} 2040 1010 0 0 0.15 0.15 {}
T {SRE half sensing a rising error} 200 1160 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1280 0 0 {name=MFOLB l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1310 0 0 {name=l121 lab=xb}
C {lab_pin.sym} 280 1280 0 0 {name=l122 lab=inp}
C {lab_pin.sym} 320 1250 0 0 {name=l123 lab=nb}
C {lab_pin.sym} 320 1280 0 0 {name=l124 lab=nb}
T {follower of inp, matched to MFOLA} 240 1330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1280 0 0 {name=MFVB l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1310 0 0 {name=l125 lab=nb}
C {lab_pin.sym} 580 1280 0 0 {name=l126 lab=yb}
C {lab_pin.sym} 620 1250 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 620 1280 0 0 {name=l128 lab=vdd}
T {matched to MFVA} 540 1330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1280 0 0 {name=MFCB l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1250 0 0 {name=l129 lab=yb}
C {lab_pin.sym} 880 1280 0 0 {name=l130 lab=bc}
C {lab_pin.sym} 920 1310 0 0 {name=l131 lab=xb}
C {lab_pin.sym} 920 1280 0 0 {name=l132 lab=vss}
T {matched to MFCA} 840 1330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1280 0 0 {name=MFKB l=2u w=3.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1250 0 0 {name=l133 lab=xb}
C {lab_pin.sym} 1180 1280 0 0 {name=l134 lab=bn}
C {lab_pin.sym} 1220 1310 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1220 1280 0 0 {name=l136 lab=vss}
T {matched to MFKA} 1140 1330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1280 0 0 {name=MFLB l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1310 0 0 {name=l137 lab=yb}
C {lab_pin.sym} 1480 1280 0 0 {name=l138 lab=ib}
C {lab_pin.sym} 1520 1250 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 1520 1280 0 0 {name=l140 lab=vdd}
T {matched to MFLA} 1440 1330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1280 0 0 {name=MSREB l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1310 0 0 {name=l141 lab=sre_rise}
C {lab_pin.sym} 1780 1280 0 0 {name=l142 lab=inn}
C {lab_pin.sym} 1820 1250 0 0 {name=l143 lab=nb}
C {lab_pin.sym} 1820 1280 0 0 {name=l144 lab=nb}
T {matched to MSREA} 1740 1330 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1280 0 0 {name=CYB w=18.2e-6 l=18.2e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2100 1250 0 0 {name=l187 lab=yb}
C {lab_pin.sym} 2100 1310 0 0 {name=l188 lab=vdd}
T {matched to CYA} 2040 1330 0 0 0.15 0.15 {}
T {SRE mirrors, k = 1, injection into gp and gn} 200 1480 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1600 0 0 {name=MDFA l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1570 0 0 {name=l145 lab=sre_fall}
C {lab_pin.sym} 280 1600 0 0 {name=l146 lab=sre_fall}
C {lab_pin.sym} 320 1630 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 320 1600 0 0 {name=l148 lab=vss}
T {falling-error diode, wide for 40 uA peaks} 240 1650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1600 0 0 {name=MDFB l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1570 0 0 {name=l149 lab=sre_fall_p}
C {lab_pin.sym} 580 1600 0 0 {name=l150 lab=sre_fall}
C {lab_pin.sym} 620 1630 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 620 1600 0 0 {name=l152 lab=vss}
T {turns the falling current around} 540 1650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1600 0 0 {name=MPF l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1630 0 0 {name=l153 lab=sre_fall_p}
C {lab_pin.sym} 880 1600 0 0 {name=l154 lab=sre_fall_p}
C {lab_pin.sym} 920 1570 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 920 1600 0 0 {name=l156 lab=vdd}
T {PMOS diode of the falling path} 840 1650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1600 0 0 {name=MINJ1 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1630 0 0 {name=l157 lab=gp}
C {lab_pin.sym} 1180 1600 0 0 {name=l158 lab=sre_fall_p}
C {lab_pin.sym} 1220 1570 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 1220 1600 0 0 {name=l160 lab=vdd}
T {pushes gp up on a falling error} 1140 1650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1600 0 0 {name=MINJ2 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1630 0 0 {name=l161 lab=gn}
C {lab_pin.sym} 1480 1600 0 0 {name=l162 lab=sre_fall_p}
C {lab_pin.sym} 1520 1570 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 1520 1600 0 0 {name=l164 lab=vdd}
T {pushes gn up on a falling error} 1440 1650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1600 0 0 {name=MDR l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1570 0 0 {name=l165 lab=sre_rise}
C {lab_pin.sym} 1780 1600 0 0 {name=l166 lab=sre_rise}
C {lab_pin.sym} 1820 1630 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 1820 1600 0 0 {name=l168 lab=vss}
T {rising-error diode} 1740 1650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1600 0 0 {name=MINJ3 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1570 0 0 {name=l169 lab=gp}
C {lab_pin.sym} 2080 1600 0 0 {name=l170 lab=sre_rise}
C {lab_pin.sym} 2120 1630 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 2120 1600 0 0 {name=l172 lab=vss}
T {pulls gp down on a rising error} 2040 1650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1600 0 0 {name=MINJ4 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1570 0 0 {name=l173 lab=gn}
C {lab_pin.sym} 2380 1600 0 0 {name=l174 lab=sre_rise}
C {lab_pin.sym} 2420 1630 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 2420 1600 0 0 {name=l176 lab=vss}
T {pulls gn down on a rising error} 2340 1650 0 0 0.15 0.15 {}
T {Compensation} 200 1800 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 300 1920 0 0 {name=RZP w=0.5e-6 l=16e-6 b=0 m=1 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 300 1890 0 0 {name=l177 lab=gp}
C {lab_pin.sym} 300 1950 0 0 {name=l178 lab=zp}
T {8.4 kOhm, left-half-plane zero near 25 MHz} 240 1970 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 1920 0 0 {name=CCP w=23.5e-6 l=23.5e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 600 1890 0 0 {name=l179 lab=zp}
C {lab_pin.sym} 600 1950 0 0 {name=l180 lab=out}
T {0.83 pF, half of the Miller capacitance} 540 1970 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 1920 0 0 {name=RZN w=0.5e-6 l=16e-6 b=0 m=1 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 900 1890 0 0 {name=l181 lab=gn}
C {lab_pin.sym} 900 1950 0 0 {name=l182 lab=zn}
T {matched to RZP} 840 1970 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1920 0 0 {name=CCN w=23.5e-6 l=23.5e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1200 1890 0 0 {name=l183 lab=zn}
C {lab_pin.sym} 1200 1950 0 0 {name=l184 lab=out}
T {matched to CCP} 1140 1970 0 0 0.15 0.15 {}
