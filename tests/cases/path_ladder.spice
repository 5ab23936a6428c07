* rfin pin to M1's gate through 1, 2 and 4 ohm in series, then 3 and 6 ohm in parallel: 9 ohm
.subckt lna_core rfin rfsrc vss
X0 cascode rfin__a_10_20t0 rfsrc vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
Rw0 rfin rfin__label0xn0 1
Rw1 rfin__label0xn0 rfin__label0xn1 2
Rw2 rfin__label0xn1 rfin__label0xn2 4
Rw3 rfin__label0xn2 rfin__a_10_20t0 3
Rw4 rfin__label0xn2 rfin__a_10_20t0 6
Cw0 rfin__label0xn1 vss 1.5e-15
Rfloat0 rfin__label0xn0 0 1
Rfloat1 rfin__a_10_20t0 0 1
.ends lna_core
