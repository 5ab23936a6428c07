v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -1000 0 0 {name=p1 lab=tank}
C {iopin.sym} -800 -970 0 0 {name=p2 lab=vdd}
C {iopin.sym} -800 -940 0 0 {name=p3 lab=vss}
C {iopin.sym} -800 -910 0 0 {name=p4 lab=ibias}
C {opin.sym} -800 -880 0 0 {name=p5 lab=hold_a}
C {opin.sym} -800 -850 0 0 {name=p6 lab=hold_b}
C {ipin.sym} -800 -820 0 0 {name=p7 lab=track_a}
C {ipin.sym} -800 -790 0 0 {name=p8 lab=track_b}
C {ipin.sym} -800 -760 0 0 {name=p9 lab=reset_a}
C {ipin.sym} -800 -730 0 0 {name=p10 lab=reset_b}
C {ipin.sym} -800 -700 0 0 {name=p11 lab=det_en}
T {CONTROL INVERTERS} 0 -1120 0 0 0.3 0.3 {}
T {Minimum inverters: each drives the pMOS half of one switch pair, or the power-down devices} 0 -1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1000 0 0 {name=MIEN_P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -1030 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -1000 0 0 {name=l2 lab=det_en}
C {lab_pin.sym} 20 -970 0 1 {name=l3 lab=en_n}
C {lab_pin.sym} 20 -1000 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -800 0 0 {name=MIEN_N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -830 0 1 {name=l5 lab=en_n}
C {lab_pin.sym} -20 -800 0 0 {name=l6 lab=det_en}
C {lab_pin.sym} 20 -770 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -800 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -1000 0 0 {name=MITA_P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -1030 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 380 -1000 0 0 {name=l10 lab=track_a}
C {lab_pin.sym} 420 -970 0 1 {name=l11 lab=track_a_n}
C {lab_pin.sym} 420 -1000 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -800 0 0 {name=MITA_N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -830 0 1 {name=l13 lab=track_a_n}
C {lab_pin.sym} 380 -800 0 0 {name=l14 lab=track_a}
C {lab_pin.sym} 420 -770 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 420 -800 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -1000 0 0 {name=MITB_P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -1030 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 780 -1000 0 0 {name=l18 lab=track_b}
C {lab_pin.sym} 820 -970 0 1 {name=l19 lab=track_b_n}
C {lab_pin.sym} 820 -1000 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -800 0 0 {name=MITB_N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -830 0 1 {name=l21 lab=track_b_n}
C {lab_pin.sym} 780 -800 0 0 {name=l22 lab=track_b}
C {lab_pin.sym} 820 -770 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 820 -800 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -1000 0 0 {name=MIRA_P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -1030 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1180 -1000 0 0 {name=l26 lab=reset_a}
C {lab_pin.sym} 1220 -970 0 1 {name=l27 lab=reset_a_n}
C {lab_pin.sym} 1220 -1000 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -800 0 0 {name=MIRA_N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -830 0 1 {name=l29 lab=reset_a_n}
C {lab_pin.sym} 1180 -800 0 0 {name=l30 lab=reset_a}
C {lab_pin.sym} 1220 -770 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1220 -800 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -1000 0 0 {name=MIRB_P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -1030 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1580 -1000 0 0 {name=l34 lab=reset_b}
C {lab_pin.sym} 1620 -970 0 1 {name=l35 lab=reset_b_n}
C {lab_pin.sym} 1620 -1000 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -800 0 0 {name=MIRB_N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -830 0 1 {name=l37 lab=reset_b_n}
C {lab_pin.sym} 1580 -800 0 0 {name=l38 lab=reset_b}
C {lab_pin.sym} 1620 -770 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1620 -800 0 1 {name=l40 lab=vss}
T {BIAS} 0 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -500 0 0 {name=MB l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l41 lab=ibias}
C {lab_pin.sym} -20 -500 0 0 {name=l42 lab=ibias}
C {lab_pin.sym} 20 -470 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 20 -500 0 1 {name=l44 lab=vss}
T {diode for the 10 uA input; L 1 um so the mirrors match} 40 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -500 0 0 {name=MBOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -530 0 1 {name=l45 lab=ibias}
C {lab_pin.sym} 380 -500 0 0 {name=l46 lab=en_n}
C {lab_pin.sym} 420 -470 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 420 -500 0 1 {name=l48 lab=vss}
T {minimum: only holds the mirror gates at vss when off} 440 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -500 0 0 {name=MN1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -530 0 1 {name=l49 lab=pbias}
C {lab_pin.sym} 780 -500 0 0 {name=l50 lab=ibias}
C {lab_pin.sym} 820 -470 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 820 -500 0 1 {name=l52 lab=vss}
T {1:1 copy of MB into the pMOS diode} 840 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -500 0 0 {name=MP0 l=1u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -530 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1180 -500 0 0 {name=l54 lab=pbias}
C {lab_pin.sym} 1220 -470 0 1 {name=l55 lab=pbias}
C {lab_pin.sym} 1220 -500 0 1 {name=l56 lab=vdd}
T {wide for a low saturation voltage, because vgate comes within 40 mV of VDD at ss_cold} 1240 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -500 0 0 {name=MPOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -530 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1580 -500 0 0 {name=l58 lab=det_en}
C {lab_pin.sym} 1620 -470 0 1 {name=l59 lab=pbias}
C {lab_pin.sym} 1620 -500 0 1 {name=l60 lab=vdd}
T {minimum: pulls pbias to vdd when off} 1640 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -500 0 0 {name=MP1 l=1u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -530 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1980 -500 0 0 {name=l62 lab=pbias}
C {lab_pin.sym} 2020 -470 0 1 {name=l63 lab=vgate}
C {lab_pin.sym} 2020 -500 0 1 {name=l64 lab=vdd}
T {10 uA into the replica, same size as MP0} 2040 -580 0 0 0.2 0.2 {}
T {REPLICA AND RESET LEVEL} 0 -340 0 0 0.3 0.3 {}
T {MR, MR2 and MF sit in isolated p-wells tied to their sources, so their gain has no body effect.
The isolbox instances are left out because their diode model gives ngspice a false operating point
with these nodes near -1 V. Each well's junction to the deep n-well (vdd) is about 40 fF, which Magic does not extract.} 0 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MR l=0.25u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l65 lab=vgate}
C {lab_pin.sym} -20 -200 0 0 {name=l66 lab=vgate}
C {lab_pin.sym} 20 -170 0 1 {name=l67 lab=ref}
C {lab_pin.sym} 20 -200 0 1 {name=l68 lab=ref}
T {replica of MF at twice its current: same current density} 40 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=MD l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l69 lab=ref}
C {lab_pin.sym} 380 -200 0 0 {name=l70 lab=ref}
C {lab_pin.sym} 420 -170 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 420 -200 0 1 {name=l72 lab=vss}
T {narrow long diode: sets the zero-signal held level, 0.64 to 0.75 V over corners} 440 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -200 0 0 {name=CG model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -230 0 0 {name=l73 lab=vgate}
C {lab_pin.sym} 800 -170 0 0 {name=l74 lab=vss}
T {490 fF: keeps RF off vgate} 820 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -200 0 0 {name=MR2 l=0.25u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -230 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1280 -200 0 0 {name=l78 lab=vgate}
C {lab_pin.sym} 1320 -170 0 1 {name=l79 lab=rlev}
C {lab_pin.sym} 1320 -200 0 1 {name=l80 lab=rlev}
T {copy of MR with its drain at vdd like MF; a separate branch so reset charge never reaches vgate} 1340 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -200 0 0 {name=MD2 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -230 0 1 {name=l81 lab=rlev}
C {lab_pin.sym} 1680 -200 0 0 {name=l82 lab=rlev}
C {lab_pin.sym} 1720 -170 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1720 -200 0 1 {name=l84 lab=vss}
T {same as MD} 1740 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 -200 0 0 {name=CR model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -230 0 0 {name=l85 lab=rlev}
C {lab_pin.sym} 2100 -170 0 0 {name=l86 lab=vss}
T {1 pF: a reset moves the level by 5x less than the cap's step} 2120 -250 0 0 0.2 0.2 {}
T {FOLLOWER} 0 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNF l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l89 lab=src}
C {lab_pin.sym} -20 100 0 0 {name=l90 lab=ibias}
C {lab_pin.sym} 20 130 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l92 lab=vss}
T {5 uA pull-down: src falls 4 mV/ns, so it follows a weaker tone within a step} 40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 100 0 0 {name=RG w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 70 0 0 {name=l93 lab=vgate}
C {lab_pin.sym} 400 130 0 0 {name=l94 lab=gate}
T {20 kohm: 7 ns with CC, far above the RF period} 420 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 100 0 0 {name=CC model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 70 0 0 {name=l95 lab=gate}
C {lab_pin.sym} 700 130 0 0 {name=l96 lab=tank}
T {340 fF: about 96% of the tank swing reaches the gate. The top plate is the gate, so the bottom plate's
capacitance to the substrate loads the tank, not the divider} 720 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MF l=0.25u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 980 100 0 0 {name=l99 lab=gate}
C {lab_pin.sym} 1020 130 0 1 {name=l100 lab=src}
C {lab_pin.sym} 1020 100 0 1 {name=l101 lab=src}
T {small: CS holds src at RF, so Cgs is not bootstrapped and loads the tank through CC (13 fF in all); L 0.25 um, as 0.13 um lost the level at ss_cold} 1040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 100 0 0 {name=CS model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 70 0 0 {name=l102 lab=src}
C {lab_pin.sym} 1400 130 0 0 {name=l103 lab=vss}
T {1 pF: 2 mV ripple at 5 uA, and a tracking cap pulls src down by a sixth of its step} 1420 160 0 0 0.2 0.2 {}
T {HOLD A} 0 260 0 0 0.3 0.3 {}
T {Track and reset switches are transmission gates because at ss_cold the held level leaves neither half enough overdrive alone.
Caps, switches and resistors of the two holds are equal, so injection and settling match.} 0 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RHA w=0.5e-6 l=3.85e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l106 lab=src}
C {lab_pin.sym} 0 430 0 0 {name=l107 lab=feed_a}
T {2 kohm: with the switch and CHA about 1 ns, ripple on the cap under 0.1 mV} 20 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MTA_N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l108 lab=feed_a}
C {lab_pin.sym} 280 400 0 0 {name=l109 lab=track_a}
C {lab_pin.sym} 320 430 0 1 {name=l110 lab=hold_a}
C {lab_pin.sym} 320 400 0 1 {name=l111 lab=vss}
T {half the pMOS width} 340 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 400 0 0 {name=MTA_P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 370 0 1 {name=l112 lab=feed_a}
C {lab_pin.sym} 680 400 0 0 {name=l113 lab=track_a_n}
C {lab_pin.sym} 720 430 0 1 {name=l114 lab=hold_a}
C {lab_pin.sym} 720 400 0 1 {name=l115 lab=vdd}
T {4 um: about 3 kohm at 0.7 V and ss_cold} 740 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 400 0 0 {name=CHA model=cap_cmim w=11.55e-6 l=11.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 370 0 0 {name=l116 lab=hold_a}
C {lab_pin.sym} 1100 430 0 0 {name=l117 lab=vss}
T {200 fF, the smallest hold cap that keeps latch kickback and switch charge small} 1120 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=MRA_N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l118 lab=hold_a}
C {lab_pin.sym} 1380 400 0 0 {name=l119 lab=reset_a}
C {lab_pin.sym} 1420 430 0 1 {name=l120 lab=rlev}
C {lab_pin.sym} 1420 400 0 1 {name=l121 lab=vss}
T {same as the track pair} 1440 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=MRA_P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l122 lab=hold_a}
C {lab_pin.sym} 1780 400 0 0 {name=l123 lab=reset_a_n}
C {lab_pin.sym} 1820 430 0 1 {name=l124 lab=rlev}
C {lab_pin.sym} 1820 400 0 1 {name=l125 lab=vdd}
T {same as the track pair} 1840 460 0 0 0.2 0.2 {}
T {HOLD B} 0 560 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 700 0 0 {name=RHB w=0.5e-6 l=3.85e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 670 0 0 {name=l126 lab=src}
C {lab_pin.sym} 0 730 0 0 {name=l127 lab=feed_b}
T {equal to RHA} 20 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 700 0 0 {name=MTB_N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 670 0 1 {name=l128 lab=feed_b}
C {lab_pin.sym} 280 700 0 0 {name=l129 lab=track_b}
C {lab_pin.sym} 320 730 0 1 {name=l130 lab=hold_b}
C {lab_pin.sym} 320 700 0 1 {name=l131 lab=vss}
T {equal to MTA_N} 340 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 700 0 0 {name=MTB_P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 670 0 1 {name=l132 lab=feed_b}
C {lab_pin.sym} 680 700 0 0 {name=l133 lab=track_b_n}
C {lab_pin.sym} 720 730 0 1 {name=l134 lab=hold_b}
C {lab_pin.sym} 720 700 0 1 {name=l135 lab=vdd}
T {equal to MTA_P} 740 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 700 0 0 {name=CHB model=cap_cmim w=11.55e-6 l=11.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 670 0 0 {name=l136 lab=hold_b}
C {lab_pin.sym} 1100 730 0 0 {name=l137 lab=vss}
T {equal to CHA} 1120 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 700 0 0 {name=MRB_N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 670 0 1 {name=l138 lab=hold_b}
C {lab_pin.sym} 1380 700 0 0 {name=l139 lab=reset_b}
C {lab_pin.sym} 1420 730 0 1 {name=l140 lab=rlev}
C {lab_pin.sym} 1420 700 0 1 {name=l141 lab=vss}
T {equal to MRA_N} 1440 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 700 0 0 {name=MRB_P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 670 0 1 {name=l142 lab=hold_b}
C {lab_pin.sym} 1780 700 0 0 {name=l143 lab=reset_b_n}
C {lab_pin.sym} 1820 730 0 1 {name=l144 lab=rlev}
C {lab_pin.sym} 1820 700 0 1 {name=l145 lab=vdd}
T {equal to MRA_P} 1840 760 0 0 0.2 0.2 {}
T {SOURCE BLEED} 0 1180 0 0 0.3 0.3 {}
T {Pulls src down while both caps are isolated and neither is reset, so every visit starts from one state} 0 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MBL1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l900 lab=src}
C {lab_pin.sym} -20 1300 0 0 {name=l901 lab=track_a_n}
C {lab_pin.sym} 20 1330 0 1 {name=l902 lab=bleed1}
C {lab_pin.sym} 20 1300 0 1 {name=l903 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1300 0 0 {name=MBL2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1270 0 1 {name=l904 lab=bleed1}
C {lab_pin.sym} 380 1300 0 0 {name=l905 lab=track_b_n}
C {lab_pin.sym} 420 1330 0 1 {name=l906 lab=bleed2}
C {lab_pin.sym} 420 1300 0 1 {name=l907 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1300 0 0 {name=MBL3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1270 0 1 {name=l908 lab=bleed2}
C {lab_pin.sym} 780 1300 0 0 {name=l909 lab=reset_a_n}
C {lab_pin.sym} 820 1330 0 1 {name=l910 lab=bleed3}
C {lab_pin.sym} 820 1300 0 1 {name=l911 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1300 0 0 {name=MBL4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 1 {name=l912 lab=bleed3}
C {lab_pin.sym} 1180 1300 0 0 {name=l913 lab=reset_b_n}
C {lab_pin.sym} 1220 1330 0 1 {name=l914 lab=bleed4}
C {lab_pin.sym} 1220 1300 0 1 {name=l915 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1300 0 0 {name=MBLS l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 1 {name=l916 lab=bleed4}
C {lab_pin.sym} 1580 1300 0 0 {name=l917 lab=ibias}
C {lab_pin.sym} 1620 1330 0 1 {name=l918 lab=vss}
C {lab_pin.sym} 1620 1300 0 1 {name=l919 lab=vss}
T {40 uA: src falls below the weakest level of a step within 10 ns, and is left near the peak for the track} 1640 1350 0 0 0.2 0.2 {}
