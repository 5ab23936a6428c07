v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -400 0 0 {name=p1 lab=rfin}
C {iopin.sym} -800 -370 0 0 {name=p2 lab=rfsrc}
C {iopin.sym} -800 -340 0 0 {name=p3 lab=tank}
C {iopin.sym} -800 -310 0 0 {name=p4 lab=rfout}
C {iopin.sym} -800 -280 0 0 {name=p5 lab=vbias}
C {ipin.sym} -800 -250 0 0 {name=p6 lab=rst}
C {iopin.sym} -800 -220 0 0 {name=p7 lab=vdd}
C {iopin.sym} -800 -190 0 0 {name=p8 lab=vss}
C {ipin.sym} -800 -160 0 0 {name=p9 lab=code3}
C {ipin.sym} -800 -130 0 0 {name=p10 lab=code2}
C {ipin.sym} -800 -100 0 0 {name=p11 lab=code1}
C {ipin.sym} -800 -70 0 0 {name=p12 lab=code0}
C {iopin.sym} -800 -40 0 0 {name=p13 lab=vddt}
T {CASCODE} 0 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=M2 l=0.13u w=96u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=tank}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=vcas}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=cascode}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vss}
T {same 2 um fingers as M1} 40 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M1 l=0.13u w=96u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l5 lab=cascode}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=rfin}
C {lab_pin.sym} 20 -170 0 1 {name=l7 lab=rfsrc}
C {lab_pin.sym} 20 -200 0 1 {name=l8 lab=vss}
T {gm 27 mS at 3.0 mA at tt, 21 mS at ss_cold; 48 fingers of 2 um, contacted both ends, for low Rpoly} 40 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 -200 0 0 {name=CEX model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 -230 0 0 {name=l9 lab=rfin}
C {lab_pin.sym} -200 -170 0 0 {name=l10 lab=rfsrc}
T {Cex 122 fF: with the extracted core's wiring on rfin the input resonance sits at 2.44 GHz with Lg 9.5 nH and Ls 1.0 nH; 150 fF put it 60 to 90 MHz low on the extraction with separate fingers} -420 -150 0 0 0.2 0.2 {}
T {CASCODE GATE} 400 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 400 -450 0 0 {name=RCAS w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -480 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 400 -420 0 0 {name=l12 lab=vcas}
T {5 kohm} 420 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -330 0 0 {name=CCAS model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -360 0 0 {name=l13 lab=vcas}
C {lab_pin.sym} 400 -300 0 0 {name=l14 lab=vss}
T {2 pF grounds M2's gate at RF} 420 -330 0 0 0.2 0.2 {}
T {GATE FEED} 400 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 400 -150 0 0 {name=RB w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -180 0 0 {name=l15 lab=vbias}
C {lab_pin.sym} 400 -120 0 0 {name=l16 lab=rfin}
T {10 kohm: far above the 50 ohm source after the Q of the input} 420 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -150 1 0 {name=MRB l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 -130 0 0 {name=l17 lab=bypass}
C {lab_pin.sym} 600 -170 0 0 {name=l18 lab=rst}
C {lab_pin.sym} 630 -130 0 1 {name=l19 lab=rfin}
C {lab_pin.sym} 600 -130 0 0 {name=l20 lab=vss}
T {reset bypass: a transmission gate across RB while rst is high, so the gate and the board DC block charge in 40 ns} 560 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 40 0 0 {name=RBS w=0.5e-6 l=9.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 10 0 0 {name=l52 lab=bypass}
C {lab_pin.sym} 800 70 0 0 {name=l53 lab=vbias}
T {5 kohm in series: the switches then carry the tone at both ends and see almost no Vds, where a bare switch rectifies it during reset and leaves the gate up to 7 mV off vbias at release} 820 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 40 0 0 {name=MRBP l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 10 0 1 {name=l40 lab=bypass}
C {lab_pin.sym} 580 40 0 0 {name=l41 lab=rst_n}
C {lab_pin.sym} 620 70 0 1 {name=l42 lab=rfin}
C {lab_pin.sym} 620 40 0 1 {name=l43 lab=vdd}
T {twice the nMOS width for equal conductance near 0.6 V} 660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 160 0 0 {name=MINVP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 130 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 580 160 0 0 {name=l45 lab=rst}
C {lab_pin.sym} 620 190 0 1 {name=l46 lab=rst_n}
C {lab_pin.sym} 620 160 0 1 {name=l47 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 260 0 0 {name=MINVN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l48 lab=rst_n}
C {lab_pin.sym} 580 260 0 0 {name=l49 lab=rst}
C {lab_pin.sym} 620 290 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 620 260 0 1 {name=l51 lab=vss}
T {minimum inverter for the pMOS gate; it switches once} 660 210 0 0 0.2 0.2 {}
T {OUTPUT} 800 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 800 -450 0 0 {name=ROUT w=15e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -480 0 0 {name=l21 lab=tank}
C {lab_pin.sym} 800 -420 0 0 {name=l22 lab=rfout}
T {8.7 ohm of broadband loss so that mu holds to 10 GHz on the extracted core; 5 ohm left mu at 1.07 near 4.6 GHz at ff_cold on the schematic, 7 ohm at 1.072 on the extracted core} 820 -450 0 0 0.2 0.2 {}
T {CAPACITOR BANK} 800 -240 0 0 0.3 0.3 {}
C {circuits/tune_bank.sym} 900 -100 0 0 {name=XBANK}
C {lab_pin.sym} 900 -200 0 0 {name=l23 lab=tank}
C {lab_pin.sym} 820 -160 0 0 {name=l24 lab=code3}
C {lab_pin.sym} 820 -140 0 0 {name=l25 lab=code2}
C {lab_pin.sym} 820 -120 0 0 {name=l26 lab=code1}
C {lab_pin.sym} 820 -100 0 0 {name=l27 lab=code0}
C {lab_pin.sym} 980 -140 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 900 0 0 0 {name=l29 lab=vss}
T {TANK SUPPLY} 1200 -240 0 0 0.3 0.3 {}
T {the tank current returns from the bank to the inductor's vddt end here, inside the drawn core} 1220 -200 0 0 0.2 0.2 {}
C {circuits/tank_decap.sym} 1300 -100 0 0 {name=XDECAP}
C {lab_pin.sym} 1300 -160 0 0 {name=l60 lab=vddt}
C {lab_pin.sym} 1300 -40 0 0 {name=l61 lab=vss}
