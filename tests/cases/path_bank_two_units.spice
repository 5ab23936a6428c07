* two bank units of bit 3 with their switches, the second unit and switch the worse reached
.subckt lna_core tank vss code3
X0 tank__label7xt1 xbank_drain3__a_18432_2600t0 cap_cmim l=6u w=6u
X1 tank__label7xt2 xbank_drain3__a_18432_2600t1 cap_cmim l=6u w=6u
X2 xbank_drain3__a_18432_2600t2 code3__label11xt0 vss__label4xt5 vss__label4xt6 sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X3 vss__label4xt7 code3__label11xt1 xbank_drain3__a_18432_2600t3 vss__label4xt8 sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
Rw0 tank tank__label7xn0 1
Rw1 tank__label7xn0 tank__label7xt1 1
Rw2 tank__label7xn0 tank__label7xt2 3
Rw3 xbank_drain3__a_18432_2600t0 xbank_drain3__a_18432_2600t2 2
Rw4 xbank_drain3__a_18432_2600t1 xbank_drain3__a_18432_2600t3 5
Rw5 xbank_drain3__a_18432_2600t0 xbank_drain3__a_18432_2600t1 4
Rw6 vss vss__label4xn0 1
Rw7 vss__label4xn0 vss__label4xt5 2
Rw8 vss__label4xn0 vss__label4xt7 6
Rw9 vss vss__label4xt6 0.1
Rw10 vss vss__label4xt8 0.1
.ends lna_core
