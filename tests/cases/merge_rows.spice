* a decap drawn as two rows of two fingers, each row its own piece of diffusion
.subckt cap top vss
X0 vss__r1 top__g1 vss__r1 vss sg13_lv_nmos ad=1p pd=4u as=0 ps=0 w=10u l=0.8u pre_layout=0
X1 vss__r1 top__g2 vss__r1 vss sg13_lv_nmos ad=1p pd=4u as=0 ps=0 w=10u l=0.8u pre_layout=0
X2 vss__r2 top__g1 vss__r2 vss sg13_lv_nmos ad=1p pd=4u as=0 ps=0 w=10u l=0.8u pre_layout=0
X3 vss__r2 top__g2 vss__r2 vss sg13_lv_nmos ad=1p pd=4u as=0 ps=0 w=10u l=0.8u pre_layout=0
Rw0 vss vss__r1 1
Rw1 vss vss__r2 2
Rw2 top top__g1 1
Rw3 top__g1 top__g2 1
.ends
