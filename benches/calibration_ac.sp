calibration_ac: AC at the final code, detector off

.include benches/lna_fixture.inc
.include benches/forced_code.inc

* BENCH
* calibration.py passes the final code by .param.
.param source_ac=1
vsupply supply 0 {vdd}

.control
set wr_singlescale
set wr_vecnames
ac lin 241 1.9e9 3.1e9
let gain_db = db(v(rfout))
wrdata calibration_ac.txt gain_db
.endc
.end
