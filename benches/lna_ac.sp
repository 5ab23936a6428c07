lna_ac: gain, S11 and tuning range of every code, detector off

.include benches/lna_fixture.inc
.include benches/forced_code.inc

* BENCH
* The ordinary decoupling run sweeps wider (ac_points, ac_stop).
.param source_ac=1 ac_points=241 ac_stop=3.1e9
.csparam ac_points={ac_points}
.csparam ac_stop={ac_stop}
vsupply supply 0 {vdd}

* 1 Tohm from every node to ground: with the detector's hold caps isolated, the operating point
* of the drawn blocks' R+C netlists failed at ss_cold from code 3 on
.option rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  reset
  ac lin $&ac_points 1.9e9 $&ac_stop
  let gain_db = db(v(rfout))
  let s11_db = db(2 * v(board) - 1)
  wrdata lna_ac_code{$code}.txt gain_db s11_db
  destroy all
end
.endc
.end
