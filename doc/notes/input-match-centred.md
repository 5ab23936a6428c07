# Input match centred on the merged netlist

With Ccas returned to the vss plane, the core's S11 on the merged R+C netlist was worst at the
lower band edge at every corner, as the review had found for the whole IP: at tt -11.0 dB at
2.40 GHz against -14.6 dB at 2.48 GHz (Lg 9.5 nH, core_ac@tt). The input resonance sat above
the band.

## Fix

Lg is the application circuit's value (the board and package model, circuits/package.spice),
so we moved it rather than the core. core_ac at every corner on the merged R+C netlist, worst
of the tuned codes at each frequency:

| Lg | Corner | 2.40 GHz | 2.44 GHz | 2.48 GHz |
|---|---|---|---|---|
| 9.5 nH | tt | -11.01 dB | -12.78 dB | -14.57 dB |
| | ss_cold | -10.40 dB | -11.47 dB | -12.31 dB |
| 10.0 nH | tt | -12.49 dB | -13.62 dB | -14.06 dB |
| | ss_cold | -11.12 dB | -11.47 dB | -11.45 dB |
| 10.2 nH | tt | -12.89 dB | -13.54 dB | -13.42 dB |
| | ss_hot | -12.20 dB | -12.27 dB | -11.85 dB |
| | ff_cold | -13.16 dB | -14.42 dB | -14.81 dB |
| | ss_cold | -11.17 dB | -11.19 dB | -10.90 dB |
| 10.5 nH | tt | -13.12 dB | -12.97 dB | -12.27 dB |
| | ss_cold | -10.78 dB | -10.29 dB | -9.65 dB |
| 11.0 nH | ss_cold | -9.92 dB | -9.04 dB | -8.25 dB |

At 10.2 nH the two band edges lie within 0.5 dB of each other at tt, ss_hot and ss_cold, and
the worst corner keeps 1.9 dB of margin on the core's own -9 dB. The worst tuned code's gain
moves by at most 0.4 dB over the sweep (ss_cold). lna_ac and the core benches print S11 at 2.40, 2.44 and 2.48 GHz.
