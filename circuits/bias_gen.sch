v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -900 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -900 -670 0 0 {name=p2 lab=vss}
C {iopin.sym} -900 -640 0 0 {name=p3 lab=vbias}
C {iopin.sym} -900 -610 0 0 {name=p4 lab=ibias_det}
C {ipin.sym} -900 -580 0 0 {name=p5 lab=det_en}
T {BETA MULTIPLIER} -400 -780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -600 0 0 {name=MP2 l=2u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -630 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -420 -600 0 0 {name=l2 lab=vp}
C {lab_pin.sym} -380 -570 0 1 {name=l3 lab=vp}
C {lab_pin.sym} -380 -600 0 1 {name=l4 lab=vdd}
T {mirror unit, 10 um fingers: long and wide so the 25 uA branch keeps Vsd margin at 1.08 V} -250 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -450 0 0 {name=MC2 l=0.5u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -480 0 1 {name=l5 lab=vp}
C {lab_pin.sym} -420 -450 0 0 {name=l6 lab=vbias}
C {lab_pin.sym} -380 -420 0 1 {name=l7 lab=nd}
C {lab_pin.sym} -380 -450 0 1 {name=l8 lab=vss}
T {cascode on MN2, wide for a small Vgs: holds its drain near 0.33 V so the current does not follow VDD} -250 -470 0 0 0.2 0.2 {}
T {Its gate is vbias, which is only up once the loop runs, so start-up must pull vp down alone.} -250 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -300 0 0 {name=MN2 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -330 0 1 {name=l9 lab=nd}
C {lab_pin.sym} -420 -300 0 0 {name=l10 lab=vn}
C {lab_pin.sym} -380 -270 0 1 {name=l11 lab=ns}
C {lab_pin.sym} -380 -300 0 1 {name=l12 lab=vss}
T {K = 4: four fingers of the MN1 device} -250 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -380 -150 0 0 {name=RS w=0.5e-6 l=7.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -380 -180 0 0 {name=l13 lab=ns}
C {lab_pin.sym} -380 -120 0 0 {name=l14 lab=vss}
T {3.8 kohm sets 100 uA in the replica at tt} -250 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -600 0 0 {name=MP1 l=2u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -630 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 380 -600 0 0 {name=l16 lab=vp}
C {lab_pin.sym} 420 -570 0 1 {name=l17 lab=vn}
C {lab_pin.sym} 420 -600 0 1 {name=l18 lab=vdd}
T {same as MP2} 550 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=MN1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l19 lab=vn}
C {lab_pin.sym} 380 -300 0 0 {name=l20 lab=vn}
C {lab_pin.sym} 420 -270 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 420 -300 0 1 {name=l22 lab=vss}
T {unit device, L = 1 um to keep DIBL out of K; vn about 0.43 V} 550 -310 0 0 0.2 0.2 {}
T {START-UP} 1100 -780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -600 0 0 {name=MSP l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -630 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1080 -600 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 1120 -570 0 1 {name=l25 lab=startup}
C {lab_pin.sym} 1120 -600 0 1 {name=l26 lab=vdd}
T {weak pull-up: 0.6 uA at tt, 1.1 uA at ff_cold once MSN is on} 1250 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -450 0 0 {name=MST l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -480 0 1 {name=l27 lab=vp}
C {lab_pin.sym} 1080 -450 0 0 {name=l28 lab=startup}
C {lab_pin.sym} 1120 -420 0 1 {name=l29 lab=vn}
C {lab_pin.sym} 1120 -450 0 1 {name=l30 lab=vss}
T {injects vp to vn while startup is high; Vgs is -vn once the loop runs} 1250 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -300 0 0 {name=MSN l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 1 {name=l31 lab=startup}
C {lab_pin.sym} 1080 -300 0 0 {name=l32 lab=vbias}
C {lab_pin.sym} 1120 -270 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1120 -300 0 1 {name=l34 lab=vss}
T {sinks far more than MSP at any corner once vbias is up} 1250 -310 0 0 0.2 0.2 {}
T {Gated by vbias, not vn: vn rises first and would starve the injection before the cascode opens.} 1250 -280 0 0 0.2 0.2 {}
T {M1 REPLICA} 2000 -780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -600 0 0 {name=MP3 l=2u w=400u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -630 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1980 -600 0 0 {name=l36 lab=vp}
C {lab_pin.sym} 2020 -570 0 1 {name=l37 lab=vbias}
C {lab_pin.sym} 2020 -600 0 1 {name=l38 lab=vdd}
T {5x the mirror unit: 125 uA, for M1 above 20 mS at ss_cold} 2150 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -450 0 0 {name=MR l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -480 0 1 {name=l39 lab=replica}
C {lab_pin.sym} 1980 -450 0 0 {name=l40 lab=vbias}
C {lab_pin.sym} 2020 -420 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 2020 -450 0 1 {name=l42 lab=vss}
T {1/24 of M1 in its own 2 um fingers, so M1 carries about 3 mA at the same density} 2150 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -550 0 0 {name=MRC l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -580 0 1 {name=l73 lab=vbias}
C {lab_pin.sym} 2380 -550 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 2420 -520 0 1 {name=l75 lab=replica}
C {lab_pin.sym} 2420 -550 0 1 {name=l76 lab=vss}
T {1/24 of M2 with its gate at VDD like Vcas: MR's drain then sits near M1's, and at 1.08 V} 2460 -560 0 0 0.2 0.2 {}
T {M1 no longer runs 10% below the ratio at its 0.4 V drain. From about 1.2 V up MRC is in triode and MR drain sits a little below M1 drain.} 2460 -535 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2020 -300 0 0 {name=CB model=cap_cmim w=39e-6 l=39e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2020 -330 0 0 {name=l43 lab=vbias}
C {lab_pin.sym} 2020 -270 0 0 {name=l44 lab=vss}
T {2.3 pF, still 2 pF at the low cap corner: keeps bias noise and kicks off M1's gate} 2150 -310 0 0 0.2 0.2 {}
T {DETECTOR BIAS} 2900 -780 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 2920 -650 0 0 {name=RISO w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2920 -680 0 0 {name=l45 lab=vp}
C {lab_pin.sym} 2920 -620 0 0 {name=l46 lab=vpd}
T {50 kohm with CISO: 100 ns filter between MP4's gate and vp} 3050 -660 0 0 0.2 0.2 {}
T {The charge MP4 dumps on its gate when det_en switches leaks into vp slowly, which brings the vbias kick from 0.9 mV to 0.3 mV at ff_cold.} 3050 -630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2920 -500 0 0 {name=CISO model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2920 -530 0 0 {name=l47 lab=vpd}
C {lab_pin.sym} 2920 -470 0 0 {name=l48 lab=vdd}
T {2 pF to VDD, like the pMOS gates it holds} 3050 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -350 0 0 {name=MP4 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 -380 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 2880 -350 0 0 {name=l50 lab=vpd}
C {lab_pin.sym} 2920 -320 0 1 {name=l51 lab=detector_source}
C {lab_pin.sym} 2920 -350 0 1 {name=l52 lab=vdd}
T {10 uA at tt; short and small so that its drain swing couples little charge to its gate} 3050 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -200 0 0 {name=MPS l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 -230 0 1 {name=l53 lab=detector_source}
C {lab_pin.sym} 2880 -200 0 0 {name=l54 lab=det_en_n}
C {lab_pin.sym} 2920 -170 0 1 {name=l55 lab=ibias_det}
C {lab_pin.sym} 2920 -200 0 1 {name=l56 lab=vdd}
T {power-down switch, no current with det_en low} 3050 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 -350 0 0 {name=MIP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 -380 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 3680 -350 0 0 {name=l58 lab=det_en}
C {lab_pin.sym} 3720 -320 0 1 {name=l59 lab=det_en_n}
C {lab_pin.sym} 3720 -350 0 1 {name=l60 lab=vdd}
T {minimum inverter, drives MPS's gate only} 3850 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 -200 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 -230 0 1 {name=l61 lab=det_en_n}
C {lab_pin.sym} 3680 -200 0 0 {name=l62 lab=det_en}
C {lab_pin.sym} 3720 -170 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 3720 -200 0 1 {name=l64 lab=vss}
T {minimum inverter} 3850 -210 0 0 0.2 0.2 {}
