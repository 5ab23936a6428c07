* three fingers along a source strap fed from one end, 1 ohm a step; a fourth finger on
* another gate net; the drains on the out pin, the gates on one node
.subckt core out rfsrc g h vss
X0 out__d1 g rfsrc__s1 vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X1 rfsrc__s2 g out__d1 vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 out__d2 g rfsrc__s3 vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X3 out__d2 h rfsrc__s3 vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
Rw0 rfsrc rfsrc__s1 1
Rw1 rfsrc__s1 rfsrc__s2 1
Rw2 rfsrc__s2 rfsrc__s3 1
Rw3 out out__d1 0.5
Rw4 out__d1 out__d2 0.5
Rfloat0 rfsrc__s3 0 1e15
Cw0 rfsrc__s1 rfsrc__s3 1f
Cw1 out__d1 vss 2f
.ends
