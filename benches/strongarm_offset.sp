strongarm_offset: systematic input offset of the StrongARM latch alone, by bisection

* HELD INPUTS
* As in comparator_offset: each input held on a 200 fF cap through 1 Gohm at the search's
* common mode, so the kickback of each decision lands on the inputs as it does in the search.
.param vcm=0.83 vdiff=0
vsourcep sourcep 0 {vcm+vdiff/2}
vsourcen sourcen 0 {vcm-vdiff/2}
rsourcep sourcep inp 1000meg
rsourcen sourcen inn 1000meg
xholdp inp 0 cap_cmim w=11.55e-6 l=11.55e-6 m=1
xholdn inn 0 cap_cmim w=11.55e-6 l=11.55e-6 m=1

* CLOCK AND LOAD
vsupply vdd 0 {vdd}
vstrobe strobe_drive 0 pwl(0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0)
xclkbuf clk strobe_drive vdd 0 sg13g2_buf_4
xdut inp inn clk q vdd 0 strongarm
xload q_load q vdd 0 sg13g2_buf_1

.control
* Steps of at most 20 ps give the same offset as 5 ps, to the 0.01 mV of the last halving, on
* the latch's extraction at tt, in a third of the time.
option method=gear reltol=1e-4
set low = -0.005
set high = 0.005

* BRACKET
alterparam vdiff = $low
reset
tran 20p 9n
meas tran qlow find v(q) at=8.9n
set qlow = $&qlow
alterparam vdiff = $high
reset
tran 20p 9n
meas tran qhigh find v(q) at=8.9n
set qhigh = $&qhigh
if $qlow gt 0.5
  echo error: q is high at vdiff = $low
  quit 1
end
if $qhigh lt 0.5
  echo error: q is low at vdiff = $high
  quit 1
end

* BISECTION
* ten halvings of 10 mV leave 0.01 mV, a thirtieth of the 0.3 mV the layout may add
set step = 0
while $step < 10
  let midv = ($low + $high) / 2
  set mid = $&midv
  alterparam vdiff = $mid
  reset
  tran 20p 9n
  meas tran qmid find v(q) at=8.9n
  if qmid gt 0.5
    set high = $mid
  else
    set low = $mid
  end
  let stepv = $step + 1
  set step = $&stepv
end

let offset_mv = 1e3 * ($low + $high) / 2
print offset_mv
.endc
.end
