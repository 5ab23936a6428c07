core_stability: S-parameters of the core alone at every code from 0.5 to 10 GHz, 50 ohm ports, mixer load inside

.include benches/core_fixture.inc

* PORTS
* Port 1 takes the board in place of the fixture's source, which is lifted to 1e15 ohm below.
* Port 2 is AC coupled because RFOUT sits at the tank supply.
vport1 board 0 dc 0 ac 1 portnum=1 z0=50
cport2 rfout port2 1u
vport2 port2 0 dc 0 ac 1 portnum=2 z0=50

.control
set num_threads=1
* A 50 MHz grid gave the same least mu at tt as lna_stability's 25 MHz one (1.1002) in half
* the time.
set wr_singlescale
set wr_vecnames
alterparam source_ohm = 1e15
reset
* codes by alter, so each code's operating point starts from the last one; alterparam and
* reset set the whole circuit up again, six times slower on the R+C extraction
let supply_volts = @vsupply[dc]
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bank_code = $code
  alter vcode3 dc = supply_volts * (floor(bank_code / 8) - 2 * floor(bank_code / 16))
  alter vcode2 dc = supply_volts * (floor(bank_code / 4) - 2 * floor(bank_code / 8))
  alter vcode1 dc = supply_volts * (floor(bank_code / 2) - 2 * floor(bank_code / 4))
  alter vcode0 dc = supply_volts * (bank_code - 2 * floor(bank_code / 2))
  sp lin 191 0.5e9 10e9
  let re_s11 = real(S_1_1)
  let im_s11 = imag(S_1_1)
  let re_s12 = real(S_1_2)
  let im_s12 = imag(S_1_2)
  let re_s21 = real(S_2_1)
  let im_s21 = imag(S_2_1)
  let re_s22 = real(S_2_2)
  let im_s22 = imag(S_2_2)
  wrdata lna_stability_code{$code}.txt re_s11 im_s11 re_s12 im_s12 re_s21 im_s21 re_s22 im_s22
  destroy all
end
.endc
.end
