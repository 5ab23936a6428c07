v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=vss}
T {CORE SUPPLY} 0 -100 0 0 0.3 0.3 {}
T {8 units of the same MIM: 59 pF, 53 pF at the low cap corner} 0 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 100 0 0 {name=CV1 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 70 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 0 130 0 0 {name=l34 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 100 100 0 0 {name=CV2 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 70 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 100 130 0 0 {name=l36 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 100 0 0 {name=CV3 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 70 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 200 130 0 0 {name=l38 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 100 0 0 {name=CV4 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 70 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 300 130 0 0 {name=l40 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 100 0 0 {name=CV5 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 70 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 400 130 0 0 {name=l42 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 100 0 0 {name=CV6 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 70 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 500 130 0 0 {name=l44 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 100 0 0 {name=CV7 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 70 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 600 130 0 0 {name=l46 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 700 100 0 0 {name=CV8 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 70 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 700 130 0 0 {name=l48 lab=vss}
