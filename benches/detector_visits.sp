detector_visits: held value over repeated visits at one tank amplitude, and its change for a 1% step

* TANK
* Parallel RLC tuned to 2.44 GHz with the core's loaded Q of 8. The top level is the 0.24 V peak that
* the -25 dBm tone gives at 16.5 dB of gain. The amplitude changes with the code 5 ns after each
* isolation, as in the search, through a sequence of levels relative to the top.
.param top=0.24
* The model bench steps at 10 ps.
.param step=5p
.csparam tran_step={step}
.param ltank=2n ctank={1/(ltank*(6.2831853*2.44e9)**2)} rtank=245
vsupply vdd 0 {vdd}
ltank vdd tank {ltank}
ctank tank 0 {ctank}
rtank tank vdd {rtank}
vlevel level 0 pwl(0 0.5 25n 0.5 25.1n 1 45n 1 45.1n 0.8 65n 0.8 65.1n 1 85n 1 85.1n 1
+ 105n 1 105.1n 0.6 125n 0.6 125.1n 1 145n 1 145.1n 0.95 165n 0.95 165.1n 1
+ 185n 1 185.1n 1.01 205n 1.01 205.1n 1 225n 1 225.1n 0.7 245n 0.7 245.1n 1.01
+ 265n 1.01 265.1n 1 285n 1 285.1n 0.9 305n 0.9 305.1n 1 325n 1 325.1n 1.01
+ 345n 1.01 345.1n 0.98 365n 0.98 365.1n 1 385n 1 385.1n 1.01 405n 1.01 405.1n 1)
btone vdd tank i={top*v(level)/rtank*sin(6.2831853*2.44e9*time)}

* BIAS
ibias vdd ibias 10u

* PHASE PLAN
* A step is 20 ns. Visit k sets its level at 20k+5 ns, resets its cap from 20k+10 ns, tracks from
* 20k+15 ns and is isolated at 20k+20 ns; cap A takes the even visits and cap B the odd ones. The
* latch is strobed 5 ns after each isolation. Both caps are also reset for the first 5 ns, so the
* operating point has no floating hold node.
vdet det_en_drive 0 {vdd}
vstart start 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
vtrack_a track_a_drive 0 pulse(0 {vdd} 15n 100p 100p 4.9n 40n)
vreset_a_step reset_a_step 0 pulse(0 {vdd} 10n 100p 100p 4.9n 40n)
vtrack_b track_b_drive 0 pulse(0 {vdd} 35n 100p 100p 4.9n 40n)
vreset_b_step reset_b_step 0 pulse(0 {vdd} 30n 100p 100p 4.9n 40n)
vstrobe strobe_drive 0 pulse(0 {vdd} 25n 100p 100p 4.9n 20n)
xdet det_en det_en_drive vdd 0 sg13g2_buf_1
xtrack_a track_a track_a_drive vdd 0 sg13g2_buf_1
xtrack_b track_b track_b_drive vdd 0 sg13g2_buf_1
xreset_a reset_a reset_a_step start vdd 0 sg13g2_or2_1
xreset_b reset_b reset_b_step start vdd 0 sg13g2_or2_1
xstrobe strobe strobe_drive vdd 0 sg13g2_buf_4

* DETECTOR AND LATCH
xdut tank vdd 0 ibias hold_a hold_b track_a track_b reset_a reset_b det_en peak_detector
xlatch hold_a hold_b strobe q vdd 0 strongarm
xload q_load q vdd 0 sg13g2_buf_1


* KLU, set in the netlist so that it holds through every reset: about a third faster on the
* detector's R+C extraction, with the same figures
.option klu
.control
option method=gear reltol=1e-4
save v(hold_a) v(hold_b) v(level)
tran $&tran_step 430n

* HELD VALUES
* Each visit's cap is read just before both strobes that compare it, as new and as old.
set levels = ( 0.5 1 0.8 1 1 0.6 1 0.95 1 1.01 1 0.7 1.01 1 0.9 1 1.01 0.98 1 1.01 )
set ntop = 0
set nstep = 0
let top_sum = 0
let step_sum = 0
let top_max = 0
let top_min = 10
let visit = 1
while visit < 20
  let vk = visit + 1
  set level = $levels[$&vk]
  let t_new = 20e-9 * visit + 24.9e-9
  let t_old = t_new + 20e-9
  if visit % 2 = 0
    meas tran held_new find v(hold_a) at=$&t_new
    meas tran held_old find v(hold_a) at=$&t_old
  else
    meas tran held_new find v(hold_b) at=$&t_new
    meas tran held_old find v(hold_b) at=$&t_old
  end
  if $level = 1
    let top_sum = top_sum + held_new + held_old
    let top_max = max(top_max, max(held_new, held_old))
    let top_min = min(top_min, min(held_new, held_old))
    let ntop = $ntop + 2
    set ntop = $&ntop
  end
  if $level = 1.01
    let step_sum = step_sum + held_new + held_old
    let nstep = $nstep + 2
    set nstep = $&nstep
  end
  let visit = visit + 1
end

let top_visits = $ntop / 2
let held_spread_mv = 1e3 * (top_max - top_min)
let held_step_mv = 1e3 * (step_sum / $nstep - top_sum / $ntop)
print top_visits held_spread_mv held_step_mv
.endc
.end
