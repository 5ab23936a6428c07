* The calling deck sets .param tune_fsm_vvp to the compiled RTL (build/rtl/tune_fsm.vvp).
* ngspice lowers the case of this path, so give it a lower-case path, such as a link
* made in the run folder, and check that the file exists: without it ngspice can hang.

.subckt tune_fsm_cosim clk rst_n start_code3 start_code2 start_code1 start_code0 force_en
+ force_code3 force_code2 force_code1 force_code0 cmp code3 code2 code1 code0 det_en
+ track_a track_b reset_a reset_b strobe_en done clock_en vdd vss

* INPUTS
* Thresholds at half the supply parameter, taken against vss.
ainputs [%vd(clk vss) %vd(rst_n vss)
+ %vd(start_code3 vss) %vd(start_code2 vss) %vd(start_code1 vss) %vd(start_code0 vss)
+ %vd(force_en vss)
+ %vd(force_code3 vss) %vd(force_code2 vss) %vd(force_code1 vss) %vd(force_code0 vss)
+ %vd(cmp vss)]
+ [d_clk d_rst_n d_start3 d_start2 d_start1 d_start0 d_force_en
+ d_force3 d_force2 d_force1 d_force0 d_cmp] tune_fsm_in
.model tune_fsm_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p

* RTL
* One input and one output vector, in the module's port order (buses MSB first).
* The 100 ps output delay stands for a kit flop's clock-to-output time.
artl [d_clk d_rst_n d_start3 d_start2 d_start1 d_start0 d_force_en
+ d_force3 d_force2 d_force1 d_force0 d_cmp]
+ [d_code3 d_code2 d_code1 d_code0 d_det_en d_track_a d_track_b d_reset_a d_reset_b
+ d_strobe_en d_done d_clock_en] tune_fsm_rtl
.model tune_fsm_rtl d_cosim simulation="ivlng" sim_args=[{tune_fsm_vvp}] delay=100p

* OUTPUTS
* Levels follow the supply parameter; an unknown output sits at mid-supply.
aoutputs [d_code3 d_code2 d_code1 d_code0 d_det_en d_track_a d_track_b d_reset_a d_reset_b
+ d_strobe_en d_done d_clock_en]
+ [code3 code2 code1 code0 det_en track_a track_b reset_a reset_b strobe_en done clock_en]
+ tune_fsm_out
.model tune_fsm_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=50p t_fall=50p

.ends tune_fsm_cosim
