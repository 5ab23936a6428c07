fsm_cosim: tune_fsm in d_cosim against a behavioural tank, hold caps and latch

* The RTL is read from tune_fsm.vvp in the working folder (a lower-case link to build/rtl/tune_fsm.vvp).
.param vdd=1.2
.param tune_fsm_vvp="tune_fsm.vvp"
.param peak=10.3
.include ../../circuits/tune_fsm_cosim.spice

* SUPPLY, CLOCK AND RESET
vsupply vdd 0 {vdd}
vclock clock_drive 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
rclock clock_drive clk 100
cclock clk 0 10f
vreset reset_drive 0 pwl(0 0 1u 0 1.0001u {vdd})
rreset reset_drive rst_n 100
creset rst_n 0 10f

* LOGIC
* Start code 0, force off.
xfsm clk_logic rst_n 0 0 0 0 0 0 0 0 0 cmp code3 code2 code1 code0 det_en
+ track_a track_b reset_a reset_b strobe_en done clock_en vdd 0 tune_fsm_cosim

* CLOCK GATES
* The kit's latch-based gates in behaviour: the logic clock passes while the
* enable latched during the low phase is high, the strobe is the inverted
* clock gated by strobe_en latched during the high phase.
aclocks [clk clock_en strobe_en] [d_clk d_clock_en d_strobe_en] bench_in
.model bench_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
aclock_n d_clk d_clk_n bench_inv
.model bench_inv d_inverter rise_delay=20p fall_delay=20p
alogic_latch d_clock_en d_clk_n null null d_clock_en_latched null bench_latch
astrobe_latch d_strobe_en d_clk null null d_strobe_en_latched null bench_latch
.model bench_latch d_dlatch data_delay=20p enable_delay=20p set_delay=20p reset_delay=20p
+ rise_delay=20p fall_delay=20p
alogic_gate [d_clk d_clock_en_latched] d_clk_logic bench_and
astrobe_gate [d_clk_n d_strobe_en_latched] d_strobe bench_and
.model bench_and d_and rise_delay=20p fall_delay=20p
agates [d_clk_logic d_strobe] [clk_logic strobe] bench_out
.model bench_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

* TANK AND HOLD CAPS
* Held peak of a Q 8 resonance with 1.1% steps, 250 mV at the peak code.
bcode code 0 v=8*u(v(code3)-0.6) + 4*u(v(code2)-0.6) + 2*u(v(code1)-0.6) + u(v(code0)-0.6)
bpeak tank_peak 0 v=0.25/sqrt(1 + (8*((1 + 0.011*(v(code) - peak)) - 1/(1 + 0.011*(v(code) - peak))))**2)
bhold_a 0 hold_a i=u(v(track_a)-0.6)*(v(tank_peak) - v(hold_a))*1m - u(v(reset_a)-0.6)*v(hold_a)*10m
chold_a hold_a 0 1p
rhold_a hold_a 0 1g
bhold_b 0 hold_b i=u(v(track_b)-0.6)*(v(tank_peak) - v(hold_b))*1m - u(v(reset_b)-0.6)*v(hold_b)*10m
chold_b hold_b 0 1p
rhold_b hold_b 0 1g

* LATCH
* cmp is high when hold_a (inp) is above hold_b (inn) at the strobe.
adecide [%vd(hold_a hold_b)] [d_above] bench_compare
.model bench_compare adc_bridge in_low=0 in_high=0 rise_delay=50p fall_delay=50p
aflop d_above d_strobe null null d_cmp null bench_flop
.model bench_flop d_dff clk_delay=100p set_delay=100p reset_delay=100p rise_delay=50p fall_delay=50p
alatch_out [d_cmp] [cmp] bench_out

.options method=gear
.tran 20p 1.4u

.control
set num_threads=1
run
meas tran release when v(rst_n)=0.6 rise=1
meas tran finish when v(done)=0.6 rise=1
* code at the rise of done, so no figure stands without a finished search
meas tran code3_v find v(code3) when v(done)=0.6 rise=1
meas tran code2_v find v(code2) when v(done)=0.6 rise=1
meas tran code1_v find v(code1) when v(done)=0.6 rise=1
meas tran code0_v find v(code0) when v(done)=0.6 rise=1
let final_code = 8*(code3_v gt 0.6) + 4*(code2_v gt 0.6) + 2*(code1_v gt 0.6) + (code0_v gt 0.6)
* clk crosses mid-supply 5.025 ns after each 10 ns boundary
let clocks = floor((finish - 5.025e-9)/10e-9) - floor((release - 5.025e-9)/10e-9)
echo "final_code = $&final_code"
echo "clocks = $&clocks"
.endc
.end
