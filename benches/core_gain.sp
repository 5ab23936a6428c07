core_gain: gain of the core alone at 2.44 GHz at its best code, package and tank inductor, replica bias

.include circuits/package.spice
.include circuits/tank_inductor.spice

* BENCH
vsupply supply 0 {vdd}
vsource source 0 dc 0 ac 1
rsource source board 50
xpackage board supply rfin rfsrc vdd vss package
xdut rfin rfsrc tank rfout vbias rst vdd vss code3 code2 code1 code0 vddt lna_core
* The tank supply is fed as at the top level: 5 ohm from VDD, the loop closing
* in the core's own decap.
xinductor tank vddt tank_inductor l=2n q=10
xfeed vdd vddt vss rppd w=26e-6 l=0.5e-6 m=1 b=0
cmixer rfout 0 500f

* BIAS
* One finger of M1 at 1/48 of its 2.4 mA sets vbias in place of bias_gen.
ibias vdd vbias 50u
xreplica vbias vbias vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
vrst rst 0 0

* CODE
.param code=0
vcode3 code3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vcode2 code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode0 code0 0 {vdd*(code-2*floor(code/2))}

.control
set num_threads=1
let best = -1000
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  reset
  ac lin 1 2.44e9 2.44e9
  let gain = db(v(rfout))
  if gain > const.best
    let const.best = gain
  end
  destroy all
end
echo "gain_best_db = $&const.best"
.endc
.end
