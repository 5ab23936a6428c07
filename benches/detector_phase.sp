detector_phase: held level against tone amplitude and RF phase at isolation, peak detector alone

* TANK
* Parallel RLC tuned to 2.44 GHz with the core's loaded Q of 8, driven by a current tone
.param amp=0.3 tshift=0 trackend=20n
* The model bench steps at 10 ps and runs the transfer alone (transfer_only 1).
.param step=5p transfer_only=0
.csparam tran_step={step}
.csparam transfer_only={transfer_only}
.param ltank=2n ctank={1/(ltank*(6.2831853*2.44e9)**2)} rtank=245
vsupply vdd 0 {vdd}
ltank vdd tank {ltank}
ctank tank 0 {ctank}
rtank tank vdd {rtank}
btone vdd tank i={amp/rtank*sin(6.2831853*2.44e9*(time-tshift))}

* BIAS
ibias vdd ibias 10u

* CONTROLS
* Each pin is driven through the kit buffer that drives it at the top level.
* Cap A tracks from 15 ns to 20 ns (25 ns for the long-track run) and is held after that.
vdet det_en_drive 0 {vdd}
vtrack_a track_a_drive 0 pulse(0 {vdd} 15n 100p 100p {trackend-15.1n} 100n)
vreset_a reset_a_drive 0 pulse(0 {vdd} 10n 100p 100p 4.9n 100n)
vtrack_b track_b_drive 0 0
vreset_b reset_b_drive 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
xdet det_en det_en_drive vdd 0 sg13g2_buf_1
xtrack_a track_a track_a_drive vdd 0 sg13g2_buf_1
xtrack_b track_b track_b_drive vdd 0 sg13g2_buf_1
xreset_a reset_a reset_a_drive vdd 0 sg13g2_buf_1
xreset_b reset_b reset_b_drive vdd 0 sg13g2_buf_1

* DETECTOR AND LATCH INPUTS
xdut tank vdd 0 ibias hold_a hold_b track_a track_b reset_a reset_b det_en peak_detector
xlatch hold_a hold_b 0 q vdd 0 strongarm
xload q_load q vdd 0 sg13g2_buf_1


* KLU, set in the netlist so that it holds through every reset: about a third faster on the
* detector's R+C extraction, with the same figures
.option klu
.control
option method=gear reltol=1e-4
save v(hold_a) v(hold_b) v(tank)

* ZERO SIGNAL
alterparam amp = 0
reset
tran $&tran_step 30n
meas tran held_zero find v(hold_a) at=29n
set held_zero = $&held_zero

* TRANSFER
alterparam amp = 0.05
reset
tran $&tran_step 30n
meas tran held_050 find v(hold_a) at=29n
set held_050 = $&held_050
alterparam amp = 0.15
reset
tran $&tran_step 30n
meas tran held_150 find v(hold_a) at=29n
set held_150 = $&held_150
alterparam amp = 0.3
reset
tran $&tran_step 30n
meas tran held_300 find v(hold_a) at=29n
set held_300 = $&held_300
meas tran tank_pp pp v(tank) from=18n to=20n
set tank_pp = $&tank_pp

if transfer_only
  let tank_amplitude_v = $tank_pp / 2
  print tank_amplitude_v
else

* RF PHASE AT ISOLATION
* A quarter period of 2.44 GHz is 102.46 ps.
alterparam tshift = 102.46p
reset
tran $&tran_step 30n
meas tran held_shifted find v(hold_a) at=29n
set held_shifted = $&held_shifted

* SETTLING
* 25 ns of tracking stands for the asymptote of the 5 ns track
alterparam tshift = 0
alterparam trackend = 40n
reset
tran $&tran_step 45n
meas tran held_long find v(hold_a) at=44n
set held_long = $&held_long

let held_zero_v = $held_zero
let tank_amplitude_v = $tank_pp / 2
let held_swing_050_mv = 1e3 * ($held_050 - $held_zero)
let held_swing_150_mv = 1e3 * ($held_150 - $held_zero)
let held_swing_mv = 1e3 * ($held_300 - $held_zero)
let phase_error_mv = 1e3 * abs($held_300 - $held_shifted)
let settled_fraction = ($held_300 - $held_zero) / ($held_long - $held_zero)
print held_zero_v tank_amplitude_v held_swing_050_mv held_swing_150_mv held_swing_mv phase_error_mv settled_fraction
end
.endc
.end
