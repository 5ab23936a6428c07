v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 -700 0 0 {name=p1 lab=inp}
C {ipin.sym} -800 -670 0 0 {name=p2 lab=inn}
C {ipin.sym} -800 -640 0 0 {name=p3 lab=clk}
C {opin.sym} -800 -610 0 0 {name=p4 lab=q}
C {iopin.sym} -800 -580 0 0 {name=p5 lab=vdd}
C {iopin.sym} -800 -550 0 0 {name=p6 lab=vss}
T {STRONGARM} 0 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -700 0 0 {name=S1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -730 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -700 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 -670 0 1 {name=l3 lab=outm}
C {lab_pin.sym} 20 -700 0 1 {name=l4 lab=vdd}
T {precharge: 1 um restores the outputs (about 100 fF) within 5 ns of the 15 ns low phase at ss_cold} 40 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -700 0 0 {name=S2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -730 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 380 -700 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 420 -670 0 1 {name=l7 lab=outp}
C {lab_pin.sym} 420 -700 0 1 {name=l8 lab=vdd}
T {equal to S1} 440 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -700 0 0 {name=M5 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -730 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 780 -700 0 0 {name=l10 lab=outp}
C {lab_pin.sym} 820 -670 0 1 {name=l11 lab=outm}
C {lab_pin.sym} 820 -700 0 1 {name=l12 lab=vdd}
T {L 0.5 um: long enough that the 2 nm length spread of the kit stays small. 2.2 mV of threshold sigma for the pair,
but it conducts only after M3 and M4 have split, so about 0.1 mV reaches the input} 840 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -700 0 0 {name=M6 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -730 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1180 -700 0 0 {name=l14 lab=outm}
C {lab_pin.sym} 1220 -670 0 1 {name=l15 lab=outp}
C {lab_pin.sym} 1220 -700 0 1 {name=l16 lab=vdd}
T {equal to M5} 1240 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -500 0 0 {name=M3 l=0.5u w=48u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -530 0 1 {name=l17 lab=outm}
C {lab_pin.sym} 780 -500 0 0 {name=l18 lab=outp}
C {lab_pin.sym} 820 -470 0 1 {name=l19 lab=xm}
C {lab_pin.sym} 820 -500 0 1 {name=l20 lab=vss}
T {24 um2: 1.1 mV of threshold sigma for the pair (3.9 mV um per device). At 8 um2 this pair set a latch
sigma of 2.7 mV at fast, hot and 1.08 V, where the input pair integrates for the shortest time.
Area is bought with width because 8/1 um raised the pair's share against 8/0.5 um} 840 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -500 0 0 {name=M4 l=0.5u w=48u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -530 0 1 {name=l21 lab=outp}
C {lab_pin.sym} 1180 -500 0 0 {name=l22 lab=outm}
C {lab_pin.sym} 1220 -470 0 1 {name=l23 lab=xp}
C {lab_pin.sym} 1220 -500 0 1 {name=l24 lab=vss}
T {equal to M3} 1240 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=S3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l26 lab=clk}
C {lab_pin.sym} 20 -370 0 1 {name=l27 lab=xm}
C {lab_pin.sym} 20 -400 0 1 {name=l28 lab=vdd}
T {equal to S1} 40 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=S4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 380 -400 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 420 -370 0 1 {name=l31 lab=xp}
C {lab_pin.sym} 420 -400 0 1 {name=l32 lab=vdd}
T {equal to S1} 440 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -300 0 0 {name=M1 l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 1 {name=l33 lab=xm}
C {lab_pin.sym} 780 -300 0 0 {name=l34 lab=inp}
C {lab_pin.sym} 820 -270 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 820 -300 0 1 {name=l36 lab=vss}
T {20 um2: 1.2 mV of threshold sigma for the pair. W/L 80 lowers the overdrive and raises the gain
before M3 and M4 turn on, so their share of the offset falls (0.84 at 20 um, 0.70 at 40 um)} 840 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -300 0 0 {name=M2 l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l37 lab=xp}
C {lab_pin.sym} 1180 -300 0 0 {name=l38 lab=inn}
C {lab_pin.sym} 1220 -270 0 1 {name=l39 lab=tail}
C {lab_pin.sym} 1220 -300 0 1 {name=l40 lab=vss}
T {equal to M1} 1240 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=M0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l41 lab=tail}
C {lab_pin.sym} 980 -100 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 1020 -70 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1020 -100 0 1 {name=l44 lab=vss}
T {tail switch: 1 um limits the pair current, which raises the pair's gm/I and lengthens the integration
before M3 and M4 turn on, so their share of the offset falls (latch sigma 1.6 mV at fast, hot, 1.08 V against 2.05 at 2 um).
A 1 mV input reaches q 3.2 ns after the strobe edge at ss_cold (0.2 mV: 3.7 ns), inside the 5 ns phase at 100 MHz} 1040 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 -100 0 0 {name=RT w=0.5e-6 l=190e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -130 0 0 {name=l45 lab=tail}
C {lab_pin.sym} 1400 -70 0 0 {name=l46 lab=vss}
T {100 kohm keeps a few uA in the pair while clk is low, so the tail and the gate charge
start every strobe from the same state} 1420 -130 0 0 0.2 0.2 {}
T {OUTPUT INVERTERS} 0 100 0 0 0.3 0.3 {}
T {Each side sees one inverter whatever the SR latch holds, so the load does not depend on the last decision} 0 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MOM_P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l48 lab=outm}
C {lab_pin.sym} 20 230 0 1 {name=l49 lab=set}
C {lab_pin.sym} 20 200 0 1 {name=l50 lab=vdd}
T {minimum inverter} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 350 0 0 {name=MOM_N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 320 0 1 {name=l51 lab=set}
C {lab_pin.sym} -20 350 0 0 {name=l52 lab=outm}
C {lab_pin.sym} 20 380 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 20 350 0 1 {name=l54 lab=vss}
T {minimum inverter} 40 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MOP_P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 380 200 0 0 {name=l56 lab=outp}
C {lab_pin.sym} 420 230 0 1 {name=l57 lab=rst}
C {lab_pin.sym} 420 200 0 1 {name=l58 lab=vdd}
T {minimum inverter} 440 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 350 0 0 {name=MOP_N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 320 0 1 {name=l59 lab=rst}
C {lab_pin.sym} 380 350 0 0 {name=l60 lab=outp}
C {lab_pin.sym} 420 380 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 420 350 0 1 {name=l62 lab=vss}
T {minimum inverter} 440 390 0 0 0.2 0.2 {}
T {SR LATCH} 0 480 0 0 0.3 0.3 {}
T {NOR pair: outm falling sets qa (q = 1 when inp > inn); both outputs high during precharge hold the state} 0 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MNA1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l64 lab=rst}
C {lab_pin.sym} 20 630 0 1 {name=l65 lab=nora}
C {lab_pin.sym} 20 600 0 1 {name=l66 lab=vdd}
T {2 um: two pMOS in series against one 0.5 um nMOS} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 750 0 0 {name=MNA2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=l67 lab=nora}
C {lab_pin.sym} -20 750 0 0 {name=l68 lab=qb}
C {lab_pin.sym} 20 780 0 1 {name=l69 lab=qa}
C {lab_pin.sym} 20 750 0 1 {name=l70 lab=vdd}
T {as MNA1} 40 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 750 0 0 {name=MNA3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 720 0 1 {name=l71 lab=qa}
C {lab_pin.sym} 380 750 0 0 {name=l72 lab=rst}
C {lab_pin.sym} 420 780 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 420 750 0 1 {name=l74 lab=vss}
T {minimum} 440 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 750 0 0 {name=MNA4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 720 0 1 {name=l75 lab=qa}
C {lab_pin.sym} 780 750 0 0 {name=l76 lab=qb}
C {lab_pin.sym} 820 780 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 820 750 0 1 {name=l78 lab=vss}
T {minimum} 840 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MNB1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1180 600 0 0 {name=l80 lab=set}
C {lab_pin.sym} 1220 630 0 1 {name=l81 lab=norb}
C {lab_pin.sym} 1220 600 0 1 {name=l82 lab=vdd}
T {as MNA1} 1240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 750 0 0 {name=MNB2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 720 0 1 {name=l83 lab=norb}
C {lab_pin.sym} 1180 750 0 0 {name=l84 lab=qa}
C {lab_pin.sym} 1220 780 0 1 {name=l85 lab=qb}
C {lab_pin.sym} 1220 750 0 1 {name=l86 lab=vdd}
T {as MNA1} 1240 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 750 0 0 {name=MNB3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 720 0 1 {name=l87 lab=qb}
C {lab_pin.sym} 1580 750 0 0 {name=l88 lab=set}
C {lab_pin.sym} 1620 780 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 1620 750 0 1 {name=l90 lab=vss}
T {minimum} 1640 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 750 0 0 {name=MNB4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 720 0 1 {name=l91 lab=qb}
C {lab_pin.sym} 1980 750 0 0 {name=l92 lab=qa}
C {lab_pin.sym} 2020 780 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 2020 750 0 1 {name=l94 lab=vss}
T {minimum} 2040 800 0 0 0.2 0.2 {}
T {OUTPUT BUFFER} 0 880 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MB1_P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l96 lab=qa}
C {lab_pin.sym} 20 1030 0 1 {name=l97 lab=qn}
C {lab_pin.sym} 20 1000 0 1 {name=l98 lab=vdd}
T {minimum first stage} 40 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1150 0 0 {name=MB1_N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1120 0 1 {name=l99 lab=qn}
C {lab_pin.sym} -20 1150 0 0 {name=l100 lab=qa}
C {lab_pin.sym} 20 1180 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 20 1150 0 1 {name=l102 lab=vss}
T {minimum first stage} 40 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=MBD_P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 380 1000 0 0 {name=l104 lab=qb}
C {lab_pin.sym} 420 1030 0 1 {name=l105 lab=qd}
C {lab_pin.sym} 420 1000 0 1 {name=l106 lab=vdd}
T {dummy load on qb, equal to MB1} 440 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1150 0 0 {name=MBD_N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1120 0 1 {name=l107 lab=qd}
C {lab_pin.sym} 380 1150 0 0 {name=l108 lab=qb}
C {lab_pin.sym} 420 1180 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 420 1150 0 1 {name=l110 lab=vss}
T {dummy load on qb, equal to MB1} 440 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=MB2_P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 780 1000 0 0 {name=l112 lab=qn}
C {lab_pin.sym} 820 1030 0 1 {name=l113 lab=q}
C {lab_pin.sym} 820 1000 0 1 {name=l114 lab=vdd}
T {2x: drives the kit buf_1 input and its route} 840 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1150 0 0 {name=MB2_N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1120 0 1 {name=l115 lab=q}
C {lab_pin.sym} 780 1150 0 0 {name=l116 lab=qn}
C {lab_pin.sym} 820 1180 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 820 1150 0 1 {name=l118 lab=vss}
T {2x: drives the kit buf_1 input and its route} 840 1190 0 0 0.2 0.2 {}
