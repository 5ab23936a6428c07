detector_latch: decisions in both orders on a 4% tank step (0.300 and 0.312 V tones), peak detector and StrongARM latch

* TANK
* Parallel RLC tuned to 2.44 GHz with the core's loaded Q of 8, driven by a current tone whose
* amplitude alternates between two levels from one step to the next
.param small=0.3 large=0.312 swap=0
.param first={swap ? large : small} second={swap ? small : large}
.param ltank=2n ctank={1/(ltank*(6.2831853*2.44e9)**2)} rtank=245
vsupply vdd 0 {vdd}
ltank vdd tank {ltank}
ctank tank 0 {ctank}
rtank tank vdd {rtank}
vlevel level 0 pwl(0 {first} 25n {first} 25.1n {second} 45n {second} 45.1n {first} 65n {first} 65.1n {second}
+ 85n {second} 85.1n {first} 105n {first} 105.1n {second} 125n {second} 125.1n {first})
btone vdd tank i={v(level)/rtank*sin(6.2831853*2.44e9*time)}

* BIAS
ibias vdd ibias 10u

* PHASE PLAN
* A step is 20 ns. Cap A is reset at 10 ns, tracks from 15 ns to 20 ns and every 40 ns after;
* cap B 20 ns later. The latch is strobed 5 ns after each isolation, and the level changes with it.
* Both caps are also reset for the first 5 ns: with every switch open the operating point has two
* floating nodes and fails at ss_cold.
vdet det_en_drive 0 {vdd}
vtrack_a track_a_drive 0 pulse(0 {vdd} 15n 100p 100p 4.9n 40n)
vreset_a reset_a_drive 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 10n 0 10.1n {vdd} 15n {vdd} 15.1n 0 50n 0 50.1n {vdd}
+ 55n {vdd} 55.1n 0 90n 0 90.1n {vdd} 95n {vdd} 95.1n 0 130n 0 130.1n {vdd} 135n {vdd} 135.1n 0)
vtrack_b track_b_drive 0 pulse(0 {vdd} 35n 100p 100p 4.9n 40n)
vreset_b reset_b_drive 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 30n 0 30.1n {vdd} 35n {vdd} 35.1n 0 70n 0 70.1n {vdd}
+ 75n {vdd} 75.1n 0 110n 0 110.1n {vdd} 115n {vdd} 115.1n 0)
vstrobe strobe_drive 0 pulse(0 {vdd} 25n 100p 100p 4.9n 20n)
xdet det_en det_en_drive vdd 0 sg13g2_buf_1
xtrack_a track_a track_a_drive vdd 0 sg13g2_buf_1
xtrack_b track_b track_b_drive vdd 0 sg13g2_buf_1
xreset_a reset_a reset_a_drive vdd 0 sg13g2_buf_1
xreset_b reset_b reset_b_drive vdd 0 sg13g2_buf_1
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
save v(hold_a) v(hold_b) v(q)
set wrong = 0
set kick = 0
set swap = 0
while $swap < 2
  alterparam swap = $swap
  reset
  tran 5p 150n

* HELD VALUES BEFORE EACH STROBE
* The strobes at 45 and 65 ns follow start-up and are not judged. At 85 and 125 ns cap B is new,
* at 105 and 145 ns cap A is new.
  meas tran a85 find v(hold_a) at=84.9n
  meas tran b85 find v(hold_b) at=84.9n
  meas tran a105 find v(hold_a) at=104.9n
  meas tran b105 find v(hold_b) at=104.9n
  meas tran a125 find v(hold_a) at=124.9n
  meas tran b125 find v(hold_b) at=124.9n
  meas tran a145 find v(hold_a) at=144.9n
  meas tran b145 find v(hold_b) at=144.9n

* DECISIONS
* q is sampled at the rising clock edge that follows each strobe
  meas tran q85 find v(q) at=89.9n
  meas tran q105 find v(q) at=109.9n
  meas tran q125 find v(q) at=129.9n
  meas tran q145 find v(q) at=149.9n
  let misses = abs((q85 gt 0.5) - (a85 gt b85)) + abs((q105 gt 0.5) - (a105 gt b105))
  let misses = misses + abs((q125 gt 0.5) - (a125 gt b125)) + abs((q145 gt 0.5) - (a145 gt b145))
  let wrongv = $wrong + misses
  set wrong = $&wrongv

* Swap 0 puts the larger level on cap B, swap 1 on cap A. Either way the new cap is
* the larger one at 125 ns and the old one at 105 ns. The differences are signed, larger
* level minus smaller, so a held order that came out reversed shows as negative.
  if $swap = 0
    let new_larger = 1e3 * (b125 - a125)
    let old_larger = 1e3 * (b105 - a105)
    set diff_new_0 = $&new_larger
    set diff_old_0 = $&old_larger
  else
    let new_larger = 1e3 * (a125 - b125)
    let old_larger = 1e3 * (a105 - b105)
    set diff_new_1 = $&new_larger
    set diff_old_1 = $&old_larger
  end

* KICKBACK
* A is held across the strobes at 105 and 125 ns, B across those at 125 and 145 ns
  let kick_a = 1e3 * abs(a125 - a105)
  let kick_b = 1e3 * abs(b145 - b125)
  let kickv = max($kick, max(kick_a, kick_b))
  set kick = $&kickv

  let swapv = $swap + 1
  set swap = $&swapv
end

let wrong_decisions = $wrong
let held_difference_new_larger_mv = min($diff_new_0, $diff_new_1)
let held_difference_old_larger_mv = min($diff_old_0, $diff_old_1)
let kickback_mv = $kick
print wrong_decisions held_difference_new_larger_mv held_difference_old_larger_mv kickback_mv
.endc
.end
