# μ on the extracted core

With Rout at 7 ohm, μ at ff_cold was 1.090 on the schematic but 1.072 on the extracted core
(lna_stability@ff_cold, whole run of 2026-12-24). The extraction adds about 80 fF of wiring on
the tank and the cascode node, which lowers the output's loss at the frequency where μ is
least (code 0, near 4.6 GHz, where μ is close to 1/|S22|).

Rout is now rppd w = 15 um, l = 0.5 um (about 8.7 ohm). The layout script places Rout from the
tank's column, so its contacts follow the width. One `signoff sim` of each bench at every corner
on the extracted core, against the 7 ohm figures of the whole run:

| Figure | Corner | 7 ohm | 8.7 ohm |
|---|---|---|---|
| least μ | tt | 1.090 | 1.109 |
| | ss_hot | 1.108 | 1.129 |
| | ff_cold | 1.072 | 1.091 |
| | ss_cold | 1.114 | 1.132 |
| gain, worst tuned code | tt | 18.83 dB | 18.56 dB |
| | ss_hot | 18.02 dB | 17.76 dB |
| | ff_cold | 19.08 dB | 18.83 dB |
| | ss_cold | 17.16 dB | 16.89 dB |

On the schematic μ at ff_cold is 1.110 with 8.7 ohm. The gain stays above 16.5 dB at every
corner on the extracted core.
