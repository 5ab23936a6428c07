lna_tone: RFOUT under a tone at 2.44 GHz at one code, detector off

.include benches/lna_fixture.inc
.include benches/forced_code.inc

* BENCH
* The model bench passes the code, the tone's peak EMF (source_peak), the step and the stop time
* by .param.
.param step=10p stop=18n
.csparam tran_step={step}
.csparam tran_stop={stop}
vsupply supply 0 {vdd}

* KLU, in the netlist so that a reset keeps it
.option klu

.control
* The trapezoidal rule: at a 10 ps step gear's damping took 0.16 dB off the tone at tt
save v(rfout)
tran $&tran_step $&tran_stop
set wr_singlescale
set wr_vecnames
wrdata tone.txt v(rfout)
.endc
.end
