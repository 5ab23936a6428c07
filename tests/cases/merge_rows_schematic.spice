.subckt cap top vss
XM1 vss top vss vss sg13_lv_nmos w=20u l=0.8u ng=2 m=1
XM2 vss top vss vss sg13_lv_nmos w=20u l=0.8u ng=2 m=1
.ends
