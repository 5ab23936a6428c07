detector_step: held difference for a 1% tank amplitude step, peak detector alone

* TANK
* Parallel RLC tuned to 2.44 GHz with the core's loaded Q of 8, at the 0.24 V peak of the -25 dBm
* tone. The amplitude changes 5 ns after each isolation, as in the search.
.param top=0.24
.param ltank=2n ctank={1/(ltank*(6.2831853*2.44e9)**2)} rtank=245
vsupply vdd 0 {vdd}
ltank vdd tank {ltank}
ctank tank 0 {ctank}
rtank tank vdd {rtank}
vlevel level 0 pwl(0 1 45n 1 45.1n 1.01 65n 1.01 65.1n 1 105n 1 105.1n 1.01 130n 1.01)
btone vdd tank i={top*v(level)/rtank*sin(6.2831853*2.44e9*time)}

* BIAS
ibias vdd ibias 10u

* PHASE PLAN
* Steps of 20 ns as in detector_visits: visit k resets its cap from 20k+10 ns, tracks from
* 20k+15 ns and is isolated at 20k+20 ns; cap A takes the even visits, cap B the odd ones. Visit 0
* warms cap A up; visit 2 holds the step on A against visit 1 on B, visit 5 on B against visit 4
* on A, so the caps' own offsets cancel in the mean. Both caps are reset for the first 5 ns.
vdet det_en_drive 0 {vdd}
vstart start 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
vtrack_a track_a_drive 0 pulse(0 {vdd} 15n 100p 100p 4.9n 40n)
vreset_a_step reset_a_step 0 pulse(0 {vdd} 10n 100p 100p 4.9n 40n)
vtrack_b track_b_drive 0 pulse(0 {vdd} 35n 100p 100p 4.9n 40n)
vreset_b_step reset_b_step 0 pulse(0 {vdd} 30n 100p 100p 4.9n 40n)
xdet det_en det_en_drive vdd 0 sg13g2_buf_1
xtrack_a track_a track_a_drive vdd 0 sg13g2_buf_1
xtrack_b track_b track_b_drive vdd 0 sg13g2_buf_1
xreset_a reset_a reset_a_step start vdd 0 sg13g2_or2_1
xreset_b reset_b reset_b_step start vdd 0 sg13g2_or2_1

* DETECTOR
xdut tank vdd 0 ibias hold_a hold_b track_a track_b reset_a reset_b det_en peak_detector

.control
option method=gear reltol=1e-4
save v(hold_a) v(hold_b)
tran 5p 126n

* HELD VALUES
* read where the latch would be strobed, 4.9 ns after the newer cap's isolation
meas tran a_step find v(hold_a) at=64.9n
meas tran b_top find v(hold_b) at=64.9n
meas tran a_top find v(hold_a) at=124.9n
meas tran b_step find v(hold_b) at=124.9n
let held_step_mv = 1e3 * ((a_step - b_top) + (b_step - a_top)) / 2
let held_top = (b_top + a_top) / 2
print held_step_mv held_top
.endc
.end
