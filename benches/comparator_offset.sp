comparator_offset: input-referred offset and kickback of the StrongARM latch

* HELD INPUTS
* Common mode midway between the zero-signal held level (0.75 V) and the level near the peak
* (0.91 V) at tt. 1 Gohm keeps each 200 fF cap as isolated as a hold cap over one strobe.
.param vcm=0.83 vdiff=0
* The decisions step at up to 20 ps: on the latch's R+C extraction they gave each offset within
* 0.01 mV of 5 ps steps in a third of the time. The kickback run keeps 5 ps.
.param step=20p
.csparam tran_step={step}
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


* KLU, set in the netlist so that it holds through every reset: about a third faster on the
* detector's R+C extraction, with the same figures
.option klu
.control
option method=gear reltol=1e-4
set low = -0.01
set high = 0.01

* BRACKET
alterparam vdiff = $low
reset
tran $&tran_step 9n
meas tran qlow find v(q) at=8.9n
set qlow = $&qlow
alterparam vdiff = $high
reset
tran $&tran_step 9n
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
* q must be 1 at high and 0 at low; 8 halvings of 20 mV give 0.08 mV. The bracket is 8 times the
* largest sigma measured at any corner (1.25 mV); an offset outside it stops the run with an error.
set step = 0
while $step < 8
  let midv = ($low + $high) / 2
  set mid = $&midv
  alterparam vdiff = $mid
  reset
  tran $&tran_step 9n
  meas tran qmid find v(q) at=8.9n
  if qmid gt 0.5
    set high = $mid
  else
    set low = $mid
  end
  let stepv = $step + 1
  set step = $&stepv
end

* KICKBACK
* held input at the offset, from before the strobe to the next strobe 20 ns later
let midv = ($low + $high) / 2
set mid = $&midv
alterparam vdiff = $mid
reset
tran 5p 22n
meas tran before find v(inp) at=1.9n
meas tran after find v(inp) at=21.9n
let offset_mv = 1e3 * $mid
let kickback_mv = 1e3 * abs(after - before)
print offset_mv kickback_mv
.endc
.end
