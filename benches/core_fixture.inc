.include circuits/package.spice
.include circuits/tank_inductor.spice

* SOURCE AND PACKAGE
* The noise bench sets source_dtemp so that the source resistor sits at 290 K at every
* corner. The resistor's own temp is not used because ngspice-45 gives it the noise of temp
* plus TNOM in kelvin (317 K for temp=16.85). The S-parameter bench lifts the source off the
* board through source_ohm.
.param source_ohm=50 source_dtemp=0
vsupply supply 0 {vdd}
vsource source 0 dc 0 ac 1
rsource source board {source_ohm} dtemp={source_dtemp}
xpackage board supply rfin rfsrc vdd vss package

* CORE, TANK AND LOAD
xdut rfin rfsrc tank rfout vbias rst vdd vss code3 code2 code1 code0 vddt lna_core
* The tank supply is fed as at the top level: 5 ohm from VDD, the loop closing
* in the core's own decap.
xinductor tank vddt tank_inductor l=2n q=10
xfeed vdd vddt vss rppd w=26e-6 l=0.5e-6 m=1 b=0
cmixer rfout 0 500f

* BIAS
* The IP's own bias generator sets vbias, its detector branch off, so M1's current follows
* the constant-gm bias over the corners as in the whole IP.
.include build/netlist/bias_gen.spice
xbias vdd vss vbias ibias_det det_en bias_gen
vdet_en det_en 0 0
rdet_load ibias_det vdd 1meg
vrst rst 0 0

* CODE
.param code=0
vcode3 code3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vcode2 code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode0 code0 0 {vdd*(code-2*floor(code/2))}
