* Tank inductor: ideal L with series loss for Q = 10 at 2.44 GHz

.subckt tank_inductor a b l=2n q=10 f0=2.44g
l1 a mid {l}
r1 mid b {6.2831853*f0*l/q}
.ends tank_inductor
