calibration_reset: supply ramp, bias start-up and reset with no tone, the clock running for its last 300 ns

.include benches/lna_fixture.inc
.include circuits/tune_fsm_cosim.spice

* KLU: 2.5 times faster than the default solver on the core's R+C extraction
.option klu
* Gear for the ramp: with the trapezoidal rule the step collapsed during the bias start-up at
* ss_cold on one ordering of the R+C netlist's nodes
.option method=gear

* BENCH
* calibration.py passes the times ramp, clock_start and reset_phase by .param.
rreset reset_drive rst_n 100
rclock clock_drive clk 50
vsupply supply 0 pwl(0 0 {ramp} {vdd})
vreset reset_drive 0 0
vclock clock_drive 0 pulse(0 {vdd} {clock_start} 100p 100p 4.9n 10n)

* LOGIC
* Start code 0, force off. The RTL is the run folder's lower-case link.
.param tune_fsm_vvp="tune_fsm.vvp"
xlogic clk_logic rst_n 0 0 0 0 0 0 0 0 0 cmp code3 code2 code1 code0 det_en
+ track_a track_b reset_a reset_b strobe_en done clock_en vdd vss tune_fsm_cosim

* ngspice keeps one largest step for a whole run, so this phase runs alone at steps of up to 1 ns
.tran 1n {reset_phase} {reset_phase-10n} 1n

.control
set filetype=ascii
run
write calibration_reset.raw
.endc
.end
