v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=tank}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=code3}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=code2}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=code1}
C {ipin.sym} -600 -280 0 0 {name=p5 lab=code0}
C {iopin.sym} -600 -250 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 -220 0 0 {name=p7 lab=vss}
T {FIXED PART} -400 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -400 -300 0 0 {name=CF model=cap_cmim w=24.6e-6 l=24.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -400 -330 0 0 {name=l1 lab=tank}
C {lab_pin.sym} -400 -270 0 0 {name=l2 lab=vss}
T {0.91 pF: the core drawn for its currents put about 70 fF more on the tank; 24.6 um sets 2.44 GHz about four codes inside either end of the bank at ss_hot and ff_cold on the merged extraction, and keeps code 0 above it at ss_hot with every finger separate and the wiring's resistance} -380 -320 0 0 0.2 0.2 {}
T {BIT 0} 0 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -300 0 0 {name=C0A model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 0 {name=l3 lab=tank}
C {lab_pin.sym} 0 -270 0 0 {name=l4 lab=drain0}
T {unit 55 fF: one step is 1% of the tank frequency} 20 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -200 0 0 {name=MS0 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 -230 0 1 {name=l5 lab=drain0}
C {lab_pin.sym} -40 -200 0 0 {name=l6 lab=code0}
C {lab_pin.sym} 0 -170 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 0 -200 0 1 {name=l8 lab=vss}
T {24 um a unit: Ron 28 ohm, Q 44 on; Coff 14 fF, 25% of the unit} 20 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=RH0 w=0.5e-6 l=190e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -130 0 0 {name=l9 lab=drain0}
C {lab_pin.sym} 0 -70 0 0 {name=l10 lab=halfvdd}
T {100 kohm holds the off drain at VDD/2, far above 1/(wCoff)} 20 -100 0 0 0.2 0.2 {}
T {BIT 1} 400 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 400 -300 0 0 {name=C1A model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -330 0 0 {name=l11 lab=tank}
C {lab_pin.sym} 400 -270 0 0 {name=l12 lab=drain1}
C {sg13g2_pr/cap_cmim.sym} 480 -300 0 0 {name=C1B model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 -330 0 0 {name=l13 lab=tank}
C {lab_pin.sym} 480 -270 0 0 {name=l14 lab=drain1}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -200 0 0 {name=MS1 l=0.13u w=48u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 -230 0 1 {name=l15 lab=drain1}
C {lab_pin.sym} 360 -200 0 0 {name=l16 lab=code1}
C {lab_pin.sym} 400 -170 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 400 -200 0 1 {name=l18 lab=vss}
C {sg13g2_pr/rppd.sym} 400 -100 0 0 {name=RH1 w=0.5e-6 l=190e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -130 0 0 {name=l19 lab=drain1}
C {lab_pin.sym} 400 -70 0 0 {name=l20 lab=halfvdd}
T {BIT 2} 800 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 800 -300 0 0 {name=C2A model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -330 0 0 {name=l21 lab=tank}
C {lab_pin.sym} 800 -270 0 0 {name=l22 lab=drain2}
C {sg13g2_pr/cap_cmim.sym} 860 -300 0 0 {name=C2B model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 860 -330 0 0 {name=l23 lab=tank}
C {lab_pin.sym} 860 -270 0 0 {name=l24 lab=drain2}
C {sg13g2_pr/cap_cmim.sym} 920 -300 0 0 {name=C2C model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 920 -330 0 0 {name=l25 lab=tank}
C {lab_pin.sym} 920 -270 0 0 {name=l26 lab=drain2}
C {sg13g2_pr/cap_cmim.sym} 980 -300 0 0 {name=C2D model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 980 -330 0 0 {name=l27 lab=tank}
C {lab_pin.sym} 980 -270 0 0 {name=l28 lab=drain2}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -200 0 0 {name=MS2 l=0.13u w=96u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -230 0 1 {name=l29 lab=drain2}
C {lab_pin.sym} 760 -200 0 0 {name=l30 lab=code2}
C {lab_pin.sym} 800 -170 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 800 -200 0 1 {name=l32 lab=vss}
C {sg13g2_pr/rppd.sym} 800 -100 0 0 {name=RH2 w=0.5e-6 l=190e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -130 0 0 {name=l33 lab=drain2}
C {lab_pin.sym} 800 -70 0 0 {name=l34 lab=halfvdd}
T {BIT 3} 1200 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -300 0 0 {name=C3A model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -330 0 0 {name=l35 lab=tank}
C {lab_pin.sym} 1200 -270 0 0 {name=l36 lab=drain3}
C {sg13g2_pr/cap_cmim.sym} 1260 -300 0 0 {name=C3B model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 -330 0 0 {name=l37 lab=tank}
C {lab_pin.sym} 1260 -270 0 0 {name=l38 lab=drain3}
C {sg13g2_pr/cap_cmim.sym} 1320 -300 0 0 {name=C3C model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1320 -330 0 0 {name=l39 lab=tank}
C {lab_pin.sym} 1320 -270 0 0 {name=l40 lab=drain3}
C {sg13g2_pr/cap_cmim.sym} 1380 -300 0 0 {name=C3D model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1380 -330 0 0 {name=l41 lab=tank}
C {lab_pin.sym} 1380 -270 0 0 {name=l42 lab=drain3}
C {sg13g2_pr/cap_cmim.sym} 1440 -300 0 0 {name=C3E model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 -330 0 0 {name=l43 lab=tank}
C {lab_pin.sym} 1440 -270 0 0 {name=l44 lab=drain3}
C {sg13g2_pr/cap_cmim.sym} 1500 -300 0 0 {name=C3F model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -330 0 0 {name=l45 lab=tank}
C {lab_pin.sym} 1500 -270 0 0 {name=l46 lab=drain3}
C {sg13g2_pr/cap_cmim.sym} 1560 -300 0 0 {name=C3G model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 -330 0 0 {name=l47 lab=tank}
C {lab_pin.sym} 1560 -270 0 0 {name=l48 lab=drain3}
C {sg13g2_pr/cap_cmim.sym} 1620 -300 0 0 {name=C3H model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 0 {name=l49 lab=tank}
C {lab_pin.sym} 1620 -270 0 0 {name=l50 lab=drain3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -200 0 0 {name=MS3 l=0.13u w=192u ng=96 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 -230 0 1 {name=l51 lab=drain3}
C {lab_pin.sym} 1160 -200 0 0 {name=l52 lab=code3}
C {lab_pin.sym} 1200 -170 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1200 -200 0 1 {name=l54 lab=vss}
T {192 um: Ron 3.4 ohm, 4.1 ohm and Q 37 at ss_cold} 1220 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -100 0 0 {name=RH3 w=0.5e-6 l=190e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -130 0 0 {name=l55 lab=drain3}
C {lab_pin.sym} 1200 -70 0 0 {name=l56 lab=halfvdd}
T {HALF-SUPPLY DIVIDER} -400 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -400 80 0 0 {name=RD1 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 50 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} -400 110 0 0 {name=l58 lab=halfvdd}
C {sg13g2_pr/rppd.sym} -400 200 0 0 {name=RD2 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 170 0 0 {name=l59 lab=halfvdd}
C {lab_pin.sym} -400 230 0 0 {name=l60 lab=vss}
T {2 x 52 kohm: 12 uA} -380 140 0 0 0.2 0.2 {}
