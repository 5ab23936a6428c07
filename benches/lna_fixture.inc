.include circuits/package.spice
.include circuits/tank_inductor.spice
.include circuits/enktune_lna.spice

* SOURCE AND PACKAGE
* A bench sets the source by .param after this file: its AC value, its tone (peak EMF,
* frequency, start and rise time) and its temperature offset. The noise bench puts the source
* resistor at 290 K through source_dtemp, and the S-parameter bench lifts the source off the
* board through source_ohm. The bench owns the supply source, vsupply on node supply.
* A tone switched on at full amplitude collapsed the trapezoidal step of the calibration's
* search at ff_cold, so its envelope rises linearly over source_rise.
.param source_ac=0 source_peak=0 source_hz=2.44e9 source_delay=0 source_rise=1f source_ohm=50 source_dtemp=0
vsource source tone dc 0 ac {source_ac}
btone tone 0 v={source_peak}*min(1, max(0, (time-{source_delay})/{source_rise}))*sin(6.283185307179586*{source_hz}*(time-{source_delay}))
rsource source board {source_ohm} dtemp={source_dtemp}
xpackage board supply rfin rfsrc vdd vss package

* DEVICE AND MIXER LOAD
xdut rfin rfsrc rfout vdd vss rst_n clk clk_logic clock_en
+ code3 code2 code1 code0 det_en track_a track_b reset_a reset_b strobe_en cmp enktune_lna
cmixer rfout 0 500f
