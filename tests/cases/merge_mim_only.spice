* two MIM units from a to vss and no transistor, each top plate reached through a shared wire node
.subckt decap a vss
X0 a__t1 vss__b1 cap_cmim l=70u w=70u
X1 a__t2 vss__b2 cap_cmim l=70u w=70u
Rw0 a a__m 0.01
Rw1 a__m a__t1 0.02
Rw2 a__m a__t2 0.03
Rw3 vss vss__b1 0.04
Rw4 vss vss__b2 0.05
Cw0 a__t1 vss__b1 10f
.ends
