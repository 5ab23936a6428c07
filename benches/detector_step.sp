detector_step: held difference for a 1% tank amplitude step, peak detector alone

* TANK
* Parallel RLC tuned to 2.44 GHz with the core's loaded Q of 8, at the 0.24 V peak of the -25 dBm
* tone. The amplitude changes 5 ns after each isolation, as in the search. The tone is 2.45 GHz,
* 49 periods to a 20 ns step, so that every cap is isolated at one phase of it: at 2.44 GHz the
* phase moves from visit to visit, and the held value's dependence on it is judged apart
* (detector_phase). The tank's amplitude there is 0.2% below its peak.
.param top=0.24
.param ltank=2n ctank={1/(ltank*(6.2831853*2.44e9)**2)} rtank=245
vsupply vdd 0 {vdd}
ltank vdd tank {ltank}
ctank tank 0 {ctank}
rtank tank vdd {rtank}
vlevel level 0 pwl(0 1 45n 1 45.1n 1.01 85n 1.01 85.1n 1)
btone vdd tank i={top*v(level)/rtank*sin(6.2831853*2.45e9*time)}

* BIAS
ibias vdd ibias 10u

* PHASE PLAN
* Steps of 20 ns as in detector_visits: visit k resets its cap from 20k+10 ns, tracks from
* 20k+15 ns and is isolated at 20k+20 ns; cap A takes the even visits, cap B the odd ones. Visit 0
* warms cap A up. Visits 1 to 4 hold the top level, 1% above it twice, and the top level again:
* each cap's step is read on that cap alone, and a drift that is linear in time cancels in the
* mean of the two. Both caps are reset for the first 5 ns.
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
tran 5p 106n

* HELD VALUES
* each read where the latch is strobed as the cap's value is new, 4.9 ns after its isolation
meas tran b_top find v(hold_b) at=44.9n
meas tran a_step find v(hold_a) at=64.9n
meas tran b_step find v(hold_b) at=84.9n
meas tran a_top find v(hold_a) at=104.9n
let held_step_mv = 1e3 * ((a_step - a_top) + (b_step - b_top)) / 2
let held_top = (b_top + a_top) / 2
print held_step_mv held_top
.endc
.end
