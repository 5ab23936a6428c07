bias_gen_startup: bias_gen alone from a 100 ns supply ramp, its replica current read on a copy of the replica branch

* SUPPLY AND DET_EN
* det_en follows the supply up, as in the whole IP's bias_startup bench
.param tstart=100n
.param tramp=100n
vsupply supply 0 pwl(0 0 {tstart} 0 {tstart+tramp} {vdd})
vload load 0 pwl(0 0 {tstart} 0 {tstart+tramp} {vdd})
vdet det_drive 0 pwl(0 0 {tstart} 0 {tstart+tramp} {vdd})
rdet det_drive det_en 1k

* BIAS GENERATOR
xbias supply 0 vbias ibias_det det_en bias_gen

* LOADS
* M1 through the core's 10 kohm gate feed, and the detector's follower on ibias_det
xrb vbias gate 0 rppd w=0.5e-6 l=19e-6 m=1 b=0
xm1 drain gate 0 0 sg13_lv_nmos w=96u l=0.13u ng=48
rdrain load drain 10
xdetector ibias_det ibias_det 0 0 sg13_lv_nmos w=2u l=0.5u ng=1

* SENSE
* A copy of the replica branch, MRC and MR, with its top held at vbias by a source of the
* bench's own: every terminal sits where MRC's and MR's do, so the copy carries the replica
* current without naming a device inside the block, which an extracted netlist renames.
xsense_cascode sense_drain supply sense_mid 0 sg13_lv_nmos w=4u l=0.13u ng=2
xsense sense_mid vbias 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
esense sense_top 0 vbias 0 1
vsense sense_top sense_drain 0

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(supply) v(vbias) i(vsense)
tran 1n 4.2u 0 20n
let vfinal = v(supply)[length(v(supply)) - 1]
let v90 = 0.9 * vfinal
let replica = i(vsense)
let final = replica[length(replica) - 1]
meas tran t90 when v(supply)=$&v90 rise=1
meas tran on when replica=20u rise=1
let error = abs(replica / final - 1)
meas tran settled when error=0.05 cross=last from=$&on
let settle_us = (settled - t90) * 1e6
if settle_us < 0
  let settle_us = 0
end
let replica_ua = 1e6 * final
let vbias_v = v(vbias)[length(v(vbias)) - 1]
echo "settle_us = $&settle_us"
echo "replica_ua = $&replica_ua"
echo "vbias_v = $&vbias_v"
.endc
.end
