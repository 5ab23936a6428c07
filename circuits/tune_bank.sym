v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=tank dir=inout}
L 7 0 -100 0 -80 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=code3 dir=in}
L 7 -80 -60 -60 -60 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=code2 dir=in}
L 7 -80 -40 -60 -40 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=code1 dir=in}
L 7 -80 -20 -60 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=code0 dir=in}
L 7 -80 0 -60 0 {}
B 5 77.5 -42.5 82.5 -37.5 {name=vdd dir=inout}
L 7 60 -40 80 -40 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 7 0 80 0 100 {}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} 10 -78 0 0 0.2 0.2 {}
T {tank} 5 -78 0 0 0.15 0.15 {}
