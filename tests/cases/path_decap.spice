* tank decap of one MOS capacitor and one MIM between vddt and vss
.subckt lna_core tank vss vddt
X0 vss__label4xt1 vddt__label3xt1 vss__label4xt2 vss__label4xt3 sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X1 vddt__label3xt0 vss__label4xt4 cap_cmim l=70u w=70u
Rw0 vss vss__label4xn0 0.1
Rw1 vss__label4xn0 vss__label4xt1 0.2
Rw2 vss__label4xn0 vss__label4xt2 0.2
Rw3 vss__label4xn0 vss__label4xt4 0.4
Rw4 vss vss__label4xt3 0.01
Rw5 vddt vddt__label3xt0 0.05
Rw6 vddt vddt__label3xt1 0.05
.ends lna_core
