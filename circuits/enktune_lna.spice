* enktune-lna analog top: core, tank, bias, detector, latch and the kit cells on every logic signal

.subckt enktune_lna RFIN RFSRC RFOUT VDD VSS RST_N CLK CLK_LOGIC CLOCK_EN
+ CODE3 CODE2 CODE1 CODE0 DET_EN TRACK_A TRACK_B RESET_A RESET_B STROBE_EN CMP

* CORE AND TANK
xcore RFIN RFSRC tank RFOUT vbias rst VDD VSS code3_core code2_core code1_core code0_core vddt lna_core
xinductor tank vddt tank_inductor l=2n q=10
* The tank supply is fed through 5 ohm so the tank current loop closes in the
* core's own decap, not through the VDD bondwire.
xfeed VDD vddt VSS rppd w=26e-6 l=0.5e-6 m=1 b=0
xdecap VDD VSS decap

* BIAS, DETECTOR AND LATCH
xbias VDD VSS vbias ibias_det det_en_core bias_gen
xdetector tank VDD VSS ibias_det hold_a hold_b track_a_core track_b_core reset_a_core reset_b_core
+ det_en_core peak_detector
xlatch hold_a hold_b strobe cmp_latch VDD VSS strongarm

* CLOCKS
* Net names differ from the port names by more than case: ngspice ignores case.
xclkbuf clk_core CLK VDD VSS sg13g2_buf_2
xclkinv clk_n clk_core VDD VSS sg13g2_inv_1
xstrobegate strobe_gated clk_n STROBE_EN VDD VSS sg13g2_lgcp_1
xstrobebuf strobe strobe_gated VDD VSS sg13g2_buf_4
xlogicgate CLK_LOGIC clk_core CLOCK_EN VDD VSS sg13g2_lgcp_1

* LOGIC INPUTS
xrstinv rst RST_N VDD VSS sg13g2_inv_1
xcode3 code3_core CODE3 VDD VSS sg13g2_buf_4
xcode2 code2_core CODE2 VDD VSS sg13g2_buf_4
xcode1 code1_core CODE1 VDD VSS sg13g2_buf_2
xcode0 code0_core CODE0 VDD VSS sg13g2_buf_2
xdeten det_en_core DET_EN VDD VSS sg13g2_buf_1
xtracka track_a_core TRACK_A VDD VSS sg13g2_buf_1
xtrackb track_b_core TRACK_B VDD VSS sg13g2_buf_1
xreseta reset_a_core RESET_A VDD VSS sg13g2_buf_1
xresetb reset_b_core RESET_B VDD VSS sg13g2_buf_1

* LATCH OUTPUT
xcmp CMP cmp_latch VDD VSS sg13g2_buf_1
.ends enktune_lna
