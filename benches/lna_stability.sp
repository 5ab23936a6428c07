lna_stability: S-parameters of every code from 0.5 to 10 GHz, 50 ohm ports, mixer load inside

.include benches/lna_fixture.inc
.include benches/forced_code.inc

* BENCH
* Port 1 takes the board in place of the fixture's source, which is lifted to 1e15 ohm.
* Port 2 is AC coupled because RFOUT sits at the tank supply.
.param source_ohm=1e15
vsupply supply 0 {vdd}

* 1 Tohm from every node to ground: with the detector's hold caps isolated, the operating point
* of the drawn blocks' R+C netlists failed at ss_cold from code 3 on
.option rshunt=1e12
vport1 board 0 dc 0 ac 1 portnum=1 z0=50
cport2 rfout port2 1u
vport2 port2 0 dc 0 ac 1 portnum=2 z0=50

.control
set wr_singlescale
set wr_vecnames
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  reset
  sp lin 381 0.5e9 10e9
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
