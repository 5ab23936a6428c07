core_noise: noise figure of the core alone at 2.44 GHz at every code, 50 ohm source at 290 K

.include benches/core_fixture.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* KLU for the AC sweeps, which are four times faster with it on the R+C extraction; the
* default solver for .noise, which KLU breaks

* source at 290 K
op
let source_dtemp = 16.85 - @rsource[temp]
alterparam source_dtemp = $&source_dtemp
reset
destroy all

* codes by alter, so each code's operating point starts from the last one; alterparam and
* reset set the whole circuit up again, six times slower on the R+C extraction
let supply_volts = @vsupply[dc]
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bank_code = $code
  alter vcode3 dc = supply_volts * (floor(bank_code / 8) - 2 * floor(bank_code / 16))
  alter vcode2 dc = supply_volts * (floor(bank_code / 4) - 2 * floor(bank_code / 8))
  alter vcode1 dc = supply_volts * (floor(bank_code / 2) - 2 * floor(bank_code / 4))
  alter vcode0 dc = supply_volts * (bank_code - 2 * floor(bank_code / 2))
  option klu
  ac lin 241 1.9e9 3.1e9
  let gain_db = db(v(rfout))
  wrdata lna_noise_code{$code}.txt gain_db
  option sparse
  noise v(rfout) vsource lin 1 2.44e9 2.44e9
  setplot noise1
  let input_noise = inoise_spectrum
  wrdata lna_noise_density_code{$code}.txt input_noise
  destroy all
end
.endc
.end
