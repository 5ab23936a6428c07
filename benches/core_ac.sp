core_ac: gain, S11 and tuning range of the core alone at every code

.include benches/core_fixture.inc

.control
set num_threads=1
* KLU: four times faster on the R+C extraction, same figures
option klu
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
