lna_ac: gain, S11 and tuning range of every code, detector off

.include circuits/package.spice
.include circuits/tank_inductor.spice
.include circuits/enktune_lna.spice

* BENCH
vsupply supply 0 {vdd}
vsource source 0 dc 0 ac 1
rsource source board 50
xpackage board supply rfin rfsrc vdd vss package
xdut rfin rfsrc rfout vdd vss rst_n clk clk_logic clock_en
+ code3 code2 code1 code0 det_en track_a track_b reset_a reset_b strobe_en cmp enktune_lna
cmixer rfout 0 500f

* LOGIC PINS
* Detector and latch off, code forced at the pins; each pin through 1 kohm.
vhigh high 0 {vdd}
rrst high rst_n 1k
rclk clk 0 1k
rclock_en clock_en 0 1k
rdet det_en 0 1k
rtrack_a track_a 0 1k
rtrack_b track_b 0 1k
rreset_a reset_a 0 1k
rreset_b reset_b 0 1k
rstrobe strobe_en 0 1k
.param code=0
vcode3 code3_drive 0 {vdd*(floor(code/8)-2*floor(code/16))}
vcode2 code2_drive 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode1 code1_drive 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode0 code0_drive 0 {vdd*(code-2*floor(code/2))}
rcode3 code3_drive code3 1k
rcode2 code2_drive code2 1k
rcode1 code1_drive code1 1k
rcode0 code0_drive code0 1k

.control
set wr_singlescale
set wr_vecnames
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  reset
  ac lin 241 1.9e9 3.1e9
  let gain_db = db(v(rfout))
  let s11_db = db(2 * v(board) - 1)
  wrdata lna_ac_code{$code}.txt gain_db s11_db
  destroy all
end
.endc
.end
