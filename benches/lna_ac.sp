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
* codes by alter, so each code's operating point starts from the last one; alterparam and
* reset set the whole circuit up again, six times slower on the R+C extraction
let supply_volts = @vsupply[dc]
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bank_code = $code
  alter vcode3 dc = supply_volts * (floor(bank_code / 8) - 2 * floor(bank_code / 16))
  alter vcode2 dc = supply_volts * (floor(bank_code / 4) - 2 * floor(bank_code / 8))
  alter vcode1 dc = supply_volts * (floor(bank_code / 2) - 2 * floor(bank_code / 4))
  alter vcode0 dc = supply_volts * (bank_code - 2 * floor(bank_code / 2))
  ac lin 241 1.9e9 3.1e9
  let gain_db = db(v(rfout))
  let s11_db = db(2 * v(board) - 1)
  wrdata lna_ac_code{$code}.txt gain_db s11_db
  destroy all
end
.endc
.end
