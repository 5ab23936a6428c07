lna_ac: gain, S11 and tuning range of every code, detector off

.include circuits/package.spice
.include circuits/tank_inductor.spice
.include circuits/enktune_lna.spice
.include benches/forced_code.inc

* BENCH
vsupply supply 0 {vdd}
vsource source 0 dc 0 ac 1
rsource source board 50
xpackage board supply rfin rfsrc vdd vss package
xdut rfin rfsrc rfout vdd vss rst_n clk clk_logic clock_en
+ code3 code2 code1 code0 det_en track_a track_b reset_a reset_b strobe_en cmp enktune_lna
cmixer rfout 0 500f

.control
set wr_singlescale
set wr_vecnames
* KLU: several times faster on the core's R+C extraction, same figures
option klu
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
