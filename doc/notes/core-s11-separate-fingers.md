# Core S11 on the R+C extraction with every finger separate

signoff/lna_core.toml judges the core on Magic's own resistance-and-capacitance extraction, in
which each finger of M1 and M2 is a transistor of its own. The kit's model gives 48 separate
2 um fingers 146 fF of gate capacitance where one device with ng = 48 gives 109 fF (note
"Extracted core: fingers simulated one by one"; 4 um fingers give the same 147 fF, so wider
fingers do not help). M1's ωT is then about a quarter lower, and so is the real part of the
input impedance that the source sees through Lg and the pad: at tt we read 25 ohm at the board
on the separate-finger netlist against 32 ohm on the merged one (code 3, core_ac's fixture with
an ideal tank decap). With 25 ohm the match can be no better than |Γ| = 1/3, about -9.5 dB,
and the core's own row asks for -9 dB over 2.40 to 2.48 GHz and every tuned code.

## Attempts

| Layout and sizes | Run | Worst S11 of the tuned codes |
|---|---|---|
| Cex 10 um, M1 and M2 guard rings tied only through the substrate | core_ac@tt, R+C, ideal 118 pF decap | -7.6 dB |
| the same netlist with Cex 9 um (122 fF) | the same, Cex edited in the netlist | -8.4 dB |
| Cex 9 um, M1 and M2 guard rings tied to vss by metal, tank decap drawn, CF 24.6 um | core_ac@tt on the core's own R+C extraction | -8.5 dB |

The guard-ring ties were found by shorting each net's extracted wire resistance in turn: with
vss's alone shorted, S11 went from -7.6 to -9.3 dB and every bank peak rose by 11 to 26 MHz,
because M1's and M2's bulk reached vss only through the substrate (3 kohm/sq). With the ties
in, ss_hot reached -9.35 dB (CF 25.5 um), and moving the bank up by CF 24.6 um moved the tuned
codes to the low codes, whose tank loads the input most.

On the merged netlist that the whole IP's rows use, the same layout gives -10.4 to -11.3 dB
(lna_ac, every corner), and on the R+C netlist the specification's -7 dB holds with margin.
A better match on the separate-finger netlist needs a larger real part: more current in M1 or
a larger Ls, each of which moves every other row. The row stays open in signoff/pending with
its figures.
