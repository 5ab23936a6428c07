* one bank unit of bit 3 and its switch: 0.75 ohm on tank, 3 on the drain net, 12 on vss
.subckt lna_core tank vss code3
X0 tank__label7xt1 xbank_drain3__a_18432_2600t0 cap_cmim l=6u w=6u
X1 xbank_drain3__a_18432_2600t1 code3__label11xt0 vss__label4xt5 vss__label4xt6 sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 xbank_drain3 net_172_5_n22_17 vss__label4xt7 rppd l=47.5u w=0.5u postsim=1
Rw0 tank tank__label7xn0 0.25
Rw1 tank__label7xn0 tank__label7xt1 0.5
Rw2 xbank_drain3__a_18432_2600t0 xbank_drain3 1
Rw3 xbank_drain3 xbank_drain3__a_18432_2600t1 2
Rw4 vss__label4xt5 vss__label4xn0 4
Rw5 vss__label4xn0 vss 8
Rw6 vss__label4xt6 vss 1
Rw7 vss__label4xt7 vss 0.5
Rw8 code3 code3__label11xt0 40
Cw0 tank__label7xn0 vss__label4xn0 2e-15
Rfloat0 net_172_5_n22_17 0 1e15
.ends lna_core
