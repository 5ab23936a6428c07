* Package and board models shared by every bench

* RF INPUT
* Board DC block, Lg on package and board (Q 40), pad and ESD estimate at RFIN.
* Pad and ESD capacitance, estimated at the pad's bias of about 0.6 V:
*   RF pad, 60 um x 60 um of TopMetal2 about 10 um above the substrate,
*   3.5e-3 fF/um2 over 3600 um2 plus the same again in fringe: 25 fF;
*   the kit's diodevdd_2kv and diodevss_2kv at the pad (sg13g2_esd.lib:
*   cj0 0.87 and 0.94 fF per unit area, area 35, grading 0.33 and 0.30),
*   31 fF and 33 fF at zero bias, 25 fF and 27 fF at 0.6 V reverse: 52 fF;
*   the pad-to-core route on TopMetal1, 100 um at about 0.15 fF/um: 15 fF.
*   Sum 92 fF, rounded up to 100 fF to VSS.
.subckt package_rf board pad vss cblock=10p lg=10.2n qg=40 cpad=100f f0=2.44g
cblock board n1 {cblock}
lg n1 n2 {lg}
rg n2 pad {6.2831853*f0*lg/qg}
cpad pad vss {cpad}
.ends package_rf

* BONDWIRES
* One bondwire or downbond: L with series loss for its Q at 2.44 GHz.
.subckt bondwire a b l=1n q=15 f0=2.44g
l1 a mid {l}
r1 mid b {6.2831853*f0*l/q}
.ends bondwire

* BENCH FIXTURE
* Board, package and bondwires around the IP: the same network in every bench.
* board is the source side of the DC block (after the 50 ohm source), supply the
* bench's supply; ground is the board's.
.subckt package board supply RFIN RFSRC VDD VSS lg=10.2n ls=1.0n cpad=100f
xrf board RFIN VSS package_rf lg={lg} cpad={cpad}
xls RFSRC 0 bondwire l={ls} q=15
xvdd supply VDD bondwire l=1n q=15
xvss VSS 0 bondwire l=0.2n q=15
.ends package
