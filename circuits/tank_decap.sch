v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vddt}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
T {TANK SUPPLY} 0 -560 0 0 0.3 0.3 {}
T {Ten rows of 88 thin-oxide nMOS fingers, 10.76 um wide and 0.8 um long, gate on vddt, source, drain and bulk on vss.} 0 -520 0 0 0.2 0.2 {}
T {Inverted at every corner: at 1.08 V and ss, -40 C a finger holds 99% of its capacitance at 1.32 V.} 0 -500 0 0 0.2 0.2 {}
T {0.8 um leaves 5% over 100 pF at ss, 85 C in 110 um by 117 um, with the MIM over it. A shorter finger would leave under 2%.} 0 -480 0 0 0.2 0.2 {}
T {A longer one adds channel resistance, which the quasi-static model leaves out and which grows with the square of the length.} 0 -460 0 0 0.2 0.2 {}
T {One MIM a row, 98.86 um by 7.88 um, on the row's vss plate.} 0 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MD1 l=0.8u w=946.88u ng=88 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=vss}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=vddt}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 -300 0 0 {name=MD2 l=0.8u w=946.88u ng=88 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 -330 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 130 -300 0 0 {name=l6 lab=vddt}
C {lab_pin.sym} 170 -270 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 170 -300 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=MD3 l=0.8u w=946.88u ng=88 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 280 -300 0 0 {name=l10 lab=vddt}
C {lab_pin.sym} 320 -270 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 320 -300 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -300 0 0 {name=MD4 l=0.8u w=946.88u ng=88 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 -330 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 430 -300 0 0 {name=l14 lab=vddt}
C {lab_pin.sym} 470 -270 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 470 -300 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=MD5 l=0.8u w=946.88u ng=88 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 580 -300 0 0 {name=l18 lab=vddt}
C {lab_pin.sym} 620 -270 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 620 -300 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 -300 0 0 {name=MD6 l=0.8u w=946.88u ng=88 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -330 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 730 -300 0 0 {name=l22 lab=vddt}
C {lab_pin.sym} 770 -270 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 770 -300 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -300 0 0 {name=MD7 l=0.8u w=946.88u ng=88 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -330 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 880 -300 0 0 {name=l26 lab=vddt}
C {lab_pin.sym} 920 -270 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 920 -300 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 -300 0 0 {name=MD8 l=0.8u w=946.88u ng=88 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 -330 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 1030 -300 0 0 {name=l30 lab=vddt}
C {lab_pin.sym} 1070 -270 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1070 -300 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -300 0 0 {name=MD9 l=0.8u w=946.88u ng=88 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1180 -300 0 0 {name=l34 lab=vddt}
C {lab_pin.sym} 1220 -270 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1220 -300 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 -300 0 0 {name=MD10 l=0.8u w=946.88u ng=88 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 -330 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1330 -300 0 0 {name=l38 lab=vddt}
C {lab_pin.sym} 1370 -270 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1370 -300 0 1 {name=l40 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 -100 0 0 {name=CT1 model=cap_cmim w=98.86e-6 l=7.88e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -130 0 0 {name=l41 lab=vddt}
C {lab_pin.sym} 0 -70 0 0 {name=l42 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 150 -100 0 0 {name=CT2 model=cap_cmim w=98.86e-6 l=7.88e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 150 -130 0 0 {name=l43 lab=vddt}
C {lab_pin.sym} 150 -70 0 0 {name=l44 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 -100 0 0 {name=CT3 model=cap_cmim w=98.86e-6 l=7.88e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -130 0 0 {name=l45 lab=vddt}
C {lab_pin.sym} 300 -70 0 0 {name=l46 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 450 -100 0 0 {name=CT4 model=cap_cmim w=98.86e-6 l=7.88e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 450 -130 0 0 {name=l47 lab=vddt}
C {lab_pin.sym} 450 -70 0 0 {name=l48 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 -100 0 0 {name=CT5 model=cap_cmim w=98.86e-6 l=7.88e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -130 0 0 {name=l49 lab=vddt}
C {lab_pin.sym} 600 -70 0 0 {name=l50 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 750 -100 0 0 {name=CT6 model=cap_cmim w=98.86e-6 l=7.88e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 750 -130 0 0 {name=l51 lab=vddt}
C {lab_pin.sym} 750 -70 0 0 {name=l52 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 -100 0 0 {name=CT7 model=cap_cmim w=98.86e-6 l=7.88e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -130 0 0 {name=l53 lab=vddt}
C {lab_pin.sym} 900 -70 0 0 {name=l54 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1050 -100 0 0 {name=CT8 model=cap_cmim w=98.86e-6 l=7.88e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1050 -130 0 0 {name=l55 lab=vddt}
C {lab_pin.sym} 1050 -70 0 0 {name=l56 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 -100 0 0 {name=CT9 model=cap_cmim w=98.86e-6 l=7.88e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -130 0 0 {name=l57 lab=vddt}
C {lab_pin.sym} 1200 -70 0 0 {name=l58 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1350 -100 0 0 {name=CT10 model=cap_cmim w=98.86e-6 l=7.88e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1350 -130 0 0 {name=l59 lab=vddt}
C {lab_pin.sym} 1350 -70 0 0 {name=l60 lab=vss}
