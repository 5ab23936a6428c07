calibration_search: tone, clock and reset release from the reset phase's last state, logic in co-simulation

.include benches/lna_fixture.inc
.include circuits/tune_fsm_cosim.spice

* KLU: 2.5 times faster than the default solver on the core's R+C extraction
.option klu

* BENCH
* calibration.py passes the tone (source_peak, 0 for the run with no tone, source_delay and
* source_rise), the times search_lead, search_clock, step and stop by .param, and writes the
* reset phase's last node voltages to calibration.ic and the vectors to save to
* calibration_save.inc.
rreset reset_drive rst_n 100
rclock clock_drive clk 50
vsupply supply 0 {vdd}
vreset reset_drive 0 pwl(0 0 {search_lead} 0 {search_lead+100p} {vdd})
vclock clock_drive 0 pulse(0 {vdd} {search_clock} 100p 100p 4.9n 10n)

* LOGIC
* Start code 0, force off. The RTL is the run folder's lower-case link.
.param tune_fsm_vvp="tune_fsm.vvp"
xlogic clk_logic rst_n 0 0 0 0 0 0 0 0 0 cmp code3 code2 code1 code0 det_en
+ track_a track_b reset_a reset_b strobe_en done clock_en vdd vss tune_fsm_cosim

* STATE AT THE END OF THE RESET PHASE
.include calibration.ic
.include calibration_save.inc
.tran {step} {stop}

.control
set wr_singlescale
set wr_vecnames
run
wrdata calibration_tran.txt all
.endc
.end
