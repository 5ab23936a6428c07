decap_impedance: impedance of the supply decap from vdd to vss at 2.44 GHz

xdecap vdd 0 decap
vdrive vdd 0 dc {vdd} ac 1

.control
set num_threads=1
ac lin 1 2.44e9 2.44e9
let impedance = v(vdd) / (-i(vdrive))
let z_ohm = mag(impedance)
let esr_mohm = 1000 * real(impedance)
let c_pf = -1e12 / (2 * pi * 2.44e9 * imag(impedance))
echo "z_ohm = $&z_ohm"
echo "esr_mohm = $&esr_mohm"
echo "c_pf = $&c_pf"
.endc
.end
