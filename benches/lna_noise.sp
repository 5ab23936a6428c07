lna_noise: noise figure at 2.44 GHz of every code, 50 ohm source at 290 K, with the hand values beside it

.include benches/lna_fixture.inc
.include benches/forced_code.inc

* BENCH
* The source resistor stays at 290 K at every corner: its noise is the reference. It is set
* through dtemp from the corner's temperature, because ngspice gives a resistor's own temp
* the noise of temp plus TNOM in kelvin (317 K for temp=16.85).
.param source_ac=1
vsupply supply 0 {vdd}

* 1 Tohm from every node to ground: with the detector's hold caps isolated, the operating point
* of the drawn blocks' R+C netlists failed at ss_cold from code 3 on
.option rshunt=1e12

* M1 COPY FOR THE HAND VALUES
* A lone copy of M1 at the operating point of the real one gives gm and Cgs. Rs,opt and Fmin
* follow the "MOSFET LNA Design" lecture, section "Minimum Noise for MOS Amp", with
* Rg = Rpoly + 1/(5gm) and gamma/alpha = 2.
vgate_copy gate_copy 0 dc 0.6 ac 1
vdrain_copy drain_copy 0 dc 0.6
vsource_copy source_copy 0 dc 0
xm1_copy drain_copy gate_copy source_copy 0 sg13_lv_nmos w=96u l=0.13u ng=48

* The default solver throughout: with KLU the operating point of a mismatch sample at ss_cold
* failed in the model bench's copy of this deck, where the default solver converges.
.control
set wr_singlescale
set wr_vecnames

* source at 290 K
op
let source_dtemp = 16.85 - @rsource[temp]
alterparam source_dtemp = $&source_dtemp
reset

* operating point of M1
op
let vgate = v(rfin)
let vdrain = v(xdut.xcore.cascode)
let vsrc = v(rfsrc)
alter vgate_copy dc = vgate
alter vdrain_copy dc = vdrain
alter vsource_copy dc = vsrc
ac lin 3 2.43e9 2.45e9
let gm = real(-i(vdrain_copy)[1])
let cgs = imag(-i(vgate_copy)[1]) / (2 * pi * 2.44e9)
let omega_t = gm / cgs
let omega = 2 * pi * 2.44e9
* Rpoly of 48 fingers of 2 um contacted at both ends is about 0.2 ohm
let rg = 0.2 + 1 / (5 * gm)
let rs_opt = (omega_t / omega) * sqrt(rg / (2 * gm))
let fmin = 1 + 2 * (omega / omega_t) * sqrt(2 * gm * rg)
let gm_ms = gm * 1000
let ft_ghz = omega_t / (2 * pi * 1e9)
let fmin_db = 10 * log10(fmin)
echo "m1_gm_ms = $&gm_ms"
echo "m1_ft_ghz = $&ft_ghz"
echo "rs_opt_ohm = $&rs_opt"
echo "fmin_db = $&fmin_db"
destroy all

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  reset
  ac lin 241 1.9e9 3.1e9
  let gain_db = db(v(rfout))
  wrdata lna_noise_code{$code}.txt gain_db
  noise v(rfout) vsource lin 3 2.43e9 2.45e9
  setplot noise1
  let input_noise = inoise_spectrum
  wrdata lna_noise_density_code{$code}.txt input_noise
  destroy all
* for the datasheet's plots alone (doc/plot_rf.py): the same density from 2.2 to 2.7 GHz; the
* model bench, which reads the density at 2.44 GHz alone, sets no_spectrum
  if $?no_spectrum
  else
    noise v(rfout) vsource lin 101 2.2e9 2.7e9
    setplot noise1
    let input_noise = inoise_spectrum
    wrdata lna_noise_spectrum_code{$code}.txt input_noise
    destroy all
  end
end
.endc
.end
