* two M1 fingers, the gate of X0 2 ohm and that of X1 6 ohm past a shared 1 ohm feed
.subckt lna_core rfin rfsrc vss
X0 cascode rfin__a_10_20t0 rfsrc vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X1 rfsrc rfin__a_10_20t1 cascode vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
Rw0 rfin rfin__label0xn0 1
Rw1 rfin__label0xn0 rfin__a_10_20t0 2
Rw2 rfin__label0xn0 rfin__a_10_20t1 6
.ends lna_core
