bias_startup: bias_gen start-up from a 100 ns and a 100 us supply ramp, and the det_en kick on vbias

* SUPPLY AND DET_EN
* det_en follows the supply up, then goes low, high and low with 100 ps edges
* once the bias has settled.
.param tstart=100n
.param tramp=100n
.param tsettle=8u
.param ttoggle={tstart+tramp+tsettle}
.param tedge=100p
vsupply supply 0 pwl(0 0 {tstart} 0 {tstart+tramp} {vdd})
vload load 0 pwl(0 0 {tstart} 0 {tstart+tramp} {vdd})
vdet det_drive 0 pwl(0 0 {tstart} 0 {tstart+tramp} {vdd}
+ {ttoggle} {vdd} {ttoggle+tedge} 0
+ {ttoggle+1u} 0 {ttoggle+1u+tedge} {vdd}
+ {ttoggle+2u} {vdd} {ttoggle+2u+tedge} 0)
rdet det_drive det_en 1k

* BIAS GENERATOR
xbias supply 0 vbias ibias_det det_en bias_gen

* LOADS
* The M1-size device sees vbias through the 10 kohm gate feed of lna_core. Its drain
* has its own source, so i(vsupply) is the bias current alone.
xrb vbias gate 0 rppd w=0.5e-6 l=19e-6 m=1 b=0
xm1 drain gate 0 0 sg13_lv_nmos w=96u l=0.13u ng=48
rdrain load drain 10
xdetector ibias_det ibias_det 0 0 sg13_lv_nmos w=2u l=0.5u ng=1

* SENSE
* A copy of the replica branch (MRC over MR) with its top held at vbias by the bench's own
* source, so every terminal sits where the replica's do and i(vsense) is the replica current,
* read without naming a device inside the block, which an extraction renames.
xsense_cascode sense_drain supply sense_mid 0 sg13_lv_nmos w=4u l=0.13u ng=2
xsense sense_mid vbias 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
esense sense_top 0 vbias 0 1
vsense sense_top sense_drain 0

.option method=gear reltol=1e-4

.control
set num_threads=1

* FAST RAMP
* The settled current is the replica's (MR in bias_gen, read on its copy). M1's own drain current
* moves 4% with VDD through its channel-length modulation, so on the 100 us ramp it
* would measure the load rather than the bias. A bias that never reaches 20 uA keeps the
* end of the run as on_fast and settled_fast, so its settling time is the whole run.
save v(supply) v(det_drive) v(vbias) i(vsupply) i(vload) i(vsense)
tran 1n 11.2u 0 20n
let on_fast = 11.2u
let settled_fast = 11.2u
let vfinal = v(supply)[length(v(supply)) - 1]
let v90 = 0.9 * vfinal
let half = 0.5 * vfinal
let replica = i(vsense)
meas tran t90_fast when v(supply)=$&v90 rise=1
meas tran on_fast when replica=20u rise=1
meas tran toggle_fast when v(det_drive)=$&half fall=1
meas tran final_fast find replica at=$&toggle_fast
let error_fast = abs(replica / final_fast - 1)
meas tran settled_fast when error_fast=0.05 cross=last from=$&on_fast
let settle_fast = (settled_fast - t90_fast) * 1e6
if settle_fast < 0
  let settle_fast = 0
end
echo "settle_us = $&settle_fast"

* FINAL VALUES AND DET_EN KICK
let bias = -i(vsupply)
let m1 = -i(vload)
let average_from = toggle_fast - 1u
meas tran vbias_fast find v(vbias) at=$&toggle_fast
meas tran m1_fast find m1 at=$&toggle_fast
meas tran bias_fast avg bias from=$&average_from to=$&toggle_fast
meas tran vbias_high max v(vbias) from=$&toggle_fast to=11.2u
meas tran vbias_low min v(vbias) from=$&toggle_fast to=11.2u
let kick = 1000 * max(vbias_high - vbias_fast, vbias_fast - vbias_low)
let m1_current = 1000 * m1_fast
let bias_current = 1e6 * bias_fast
echo "vbias_v = $&vbias_fast"
echo "m1_current_ma = $&m1_current"
echo "bias_current_ua = $&bias_current"
echo "det_kick_mv = $&kick"

* SLOW RAMP
* The run stops where det_en would toggle.
alterparam tramp=100u
reset
save v(supply) v(vbias) i(vsense)
tran 1n 108.1u 0 200n
let on_slow = 108.1u
let settled_slow = 108.1u
let vfinal = v(supply)[length(v(supply)) - 1]
let v90 = 0.9 * vfinal
let replica = i(vsense)
let final_slow = replica[length(replica) - 1]
meas tran t90_slow when v(supply)=$&v90 rise=1
meas tran on_slow when replica=20u rise=1
let error_slow = abs(replica / final_slow - 1)
meas tran settled_slow when error_slow=0.05 cross=last from=$&on_slow
let settle_slow = (settled_slow - t90_slow) * 1e6
if settle_slow < 0
  let settle_slow = 0
end
echo "settle_us = $&settle_slow"
.endc
.end
