# Input match: the pad capacitance transforms Re(Zin) down

With the plan's sizes (Ls 0.8 nH, pad and ESD 150 fF, Cex 150 fF) the lna_ac run at tt showed
S11 of only -7.7 dB in band, and a sweep of the input impedance seen from the board at code 8
gave Re(Zin) of about 25 ohm instead of 50 ohm.

Cause: the pad capacitance sits in shunt at the pad, ahead of the gate. The series-resonant
equation Re(Zin) = ωT·Ls holds at the gate. Seen through the shunt Cpad it becomes about
gm·Ls·Cg/(Cg + Cpad)², with Cg = Cgs + Cex, which is at most gm·Ls/(4·Cpad) (30 ohm with the
plan's numbers), whatever Cex is.

Fix: the pad and ESD estimate was redone from the kit's own ESD diode models and a pad 10 um
above the substrate, which gives 92 fF (the derivation is in circuits/package.spice), taken as
100 fF. Ls went from 0.8 nH to 1.0 nH. With Lg 9.5 nH and Cex 150 fF unchanged, Re(Zin) is 33 to
38 ohm across 2.40 to 2.48 GHz and S11 is -12.6 to -17.4 dB at code 7 (scratch sweep of the
schematic at tt with the bias generator stubbed at 0.612 V; the lna_ac bench gives the figures
with every block in place).
