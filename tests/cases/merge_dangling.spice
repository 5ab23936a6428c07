* Two fingers of one transistor whose drains reach a net that nothing else uses; the merge
* joins them with no strap correction.
.subckt dangling g s d b
X0 d__a g s b sg13_lv_nmos w=1u l=0.13u ad=0.38p as=0.38p pd=2.38u ps=2.38u
X1 d__b g s b sg13_lv_nmos w=1u l=0.13u ad=0.38p as=0.38p pd=2.38u ps=2.38u
R0 d__a d 1
R1 d__b d 1
R2 s b 0.5
.ends
