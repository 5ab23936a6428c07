v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vddt}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
T {TANK SUPPLY} 0 -500 0 0 0.3 0.3 {}
T {16 units of 70 um x 70 um, 7.35 pF each: 118 pF, 106 pF at the low cap corner} 0 -460 0 0 0.2 0.2 {}
T {The tank current returns through this block, so the units are in parallel to keep its resistance to a few mohm.} 0 -440 0 0 0.2 0.2 {}
T {A 70 um side stays under the kit's 5625 um2 limit for one MIM.} 0 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -300 0 0 {name=CT1 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 0 {name=l1 lab=vddt}
C {lab_pin.sym} 0 -270 0 0 {name=l2 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 100 -300 0 0 {name=CT2 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -330 0 0 {name=l3 lab=vddt}
C {lab_pin.sym} 100 -270 0 0 {name=l4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 -300 0 0 {name=CT3 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -330 0 0 {name=l5 lab=vddt}
C {lab_pin.sym} 200 -270 0 0 {name=l6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 -300 0 0 {name=CT4 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -330 0 0 {name=l7 lab=vddt}
C {lab_pin.sym} 300 -270 0 0 {name=l8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 -300 0 0 {name=CT5 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -330 0 0 {name=l9 lab=vddt}
C {lab_pin.sym} 400 -270 0 0 {name=l10 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 -300 0 0 {name=CT6 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -330 0 0 {name=l11 lab=vddt}
C {lab_pin.sym} 500 -270 0 0 {name=l12 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 -300 0 0 {name=CT7 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -330 0 0 {name=l13 lab=vddt}
C {lab_pin.sym} 600 -270 0 0 {name=l14 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 700 -300 0 0 {name=CT8 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -330 0 0 {name=l15 lab=vddt}
C {lab_pin.sym} 700 -270 0 0 {name=l16 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 -300 0 0 {name=CT9 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -330 0 0 {name=l17 lab=vddt}
C {lab_pin.sym} 800 -270 0 0 {name=l18 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 -300 0 0 {name=CT10 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -330 0 0 {name=l19 lab=vddt}
C {lab_pin.sym} 900 -270 0 0 {name=l20 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 -300 0 0 {name=CT11 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -330 0 0 {name=l21 lab=vddt}
C {lab_pin.sym} 1000 -270 0 0 {name=l22 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1100 -300 0 0 {name=CT12 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -330 0 0 {name=l23 lab=vddt}
C {lab_pin.sym} 1100 -270 0 0 {name=l24 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 -300 0 0 {name=CT13 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -330 0 0 {name=l25 lab=vddt}
C {lab_pin.sym} 1200 -270 0 0 {name=l26 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 -300 0 0 {name=CT14 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -330 0 0 {name=l27 lab=vddt}
C {lab_pin.sym} 1300 -270 0 0 {name=l28 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 -300 0 0 {name=CT15 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -330 0 0 {name=l29 lab=vddt}
C {lab_pin.sym} 1400 -270 0 0 {name=l30 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 -300 0 0 {name=CT16 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -330 0 0 {name=l31 lab=vddt}
C {lab_pin.sym} 1500 -270 0 0 {name=l32 lab=vss}
