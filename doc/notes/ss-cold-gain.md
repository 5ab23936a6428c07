# lna_core and bias_gen: gain at ss_cold

The small-signal gain of the worst tuned code was 15.61 dB at ss_cold against 16.88 to 18.34 dB
at the other corners (lna_ac, schematic). We wanted at least 16.5 dB at every corner, and μ of
at least 1.08 where ff_cold gave 1.073, without giving up noise figure or S11.

## Operating point

We took the operating point of M1, M2, the replica MR and the multiplier's unit device MN1 from
an `op` run of the lna_ac deck at code 8 (scratch copy of the deck that `signoff sim` wrote,
schematic). Before the change:

| Quantity | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| MN1 current | 25.4 µA | 27.5 µA | 22.5 µA | 15.4 µA |
| MN1 gm | 0.236 mS | 0.207 mS | 0.273 mS | 0.211 mS |
| MR current | 101 µA | 109 µA | 89 µA | 61 µA |
| M1 current | 2.25 mA | 2.21 mA | 2.18 mA | 1.22 mA |
| M1 current over MR current (nominal 24) | 22.3 | 20.3 | 24.4 | 20.1 |
| M1 gm | 21.9 mS | 20.3 mS | 22.9 mS | 15.9 mS |
| M1 gm/ID | 9.8 /V | 9.2 /V | 10.5 /V | 13.0 /V |
| M1 Vds, Vdsat | 0.53 V, 0.19 V | 0.40 V, 0.21 V | 0.66 V, 0.18 V | 0.40 V, 0.15 V |
| M2 Vds | 0.64 V | 0.65 V | 0.63 V | 0.67 V |
| M1 fT | 29 GHz | 28 GHz | 29 GHz | 21 GHz |

The gain follows M1's gm. At resonance Gm = ωT/(2·ω0·Rs), and ωT is taken over Cgs plus the pad
and Cex ("MOSFET LNA Design" lecture, sections "Inductive Degeneration" and "Q Boosting"). Lg and
Ls hold that total near 290 fF, of which Cgs is only 37 fF, so the low fT of M1 at ss_cold matters
through gm alone. M1 had 3.2 dB less gm at ss_cold than at ff_cold, and the gain was 2.7 dB lower.

## Cause

Neither device ran out of headroom: at ss_cold M1 kept 0.25 V above Vdsat and M2 0.5 V. Three
effects added up there.

- Supply headroom of the replica. Vcas is VDD, so at 1.08 V the cascode leaves M1's drain at
  0.40 V, while the diode-connected MR sat at vbias (0.66 V). A 0.13 µm device has a large output
  conductance (0.9 mS at 1.2 mA), so M1 carried 20 times MR's current instead of 24. This cost
  0.7 dB of gain at ss_cold (lna_ac with the replica cascode alone gave 16.29 dB) and 0.5 dB at
  ss_hot (17.38 dB from a scratch copy of the same deck).
- Temperature. The beta multiplier holds gm·RS of MN1 at 0.88 to 0.90 at every corner, as it
  should, so its current falls to 15.4 µA at ss_cold. At -40 C the gm/ID of the 1 µm unit device
  rises faster than that of M1, and M1 ends up 13% short of its share of gm at both cold corners.
- Resistor spread. The rppd at its wcs corner takes another 9% of gm at both ss corners. ff_cold
  gets the same amount back from the bcs corner, which hides the temperature loss there.

ss_cold is the only corner that takes all three.

## Change

| Instance | Before | After | Reason |
|---|---|---|---|
| bias_gen MRC (new) | | sg13_lv_nmos w=4u l=0.13u ng=2, drain vbias, gate vdd, source replica | 1/24 of M2 as a replica cascode, so MR's drain follows M1's drain |
| bias_gen MR | drain on vbias | drain on replica, w=4u l=0.13u ng=2 unchanged | |
| bias_gen MP3 | w=320u l=2u ng=32 (4 units, 100 µA) | w=400u l=2u ng=40 (5 units, 125 µA) | 25% more current for the temperature and resistor loss |
| lna_core ROUT | rppd w=26e-6 l=0.5e-6 (5 ohm) | rppd w=19e-6 l=0.5e-6 (7 ohm) | μ |

M1, M2, Cex, Rb, RCAS, CCAS, the reset bypass and the wire loads are unchanged. The tank
inductor stays at 2 nH.

With MRC, M1 carries 23.6 to 24.4 times MR's current at every corner. At 1.2 V and above MRC runs
in triode, and MR's drain then sits a little below M1's. The mirror ratio covers the temperature
and resistor loss with current. We found no change inside the allowed parts that removes the
temperature mismatch itself. A resistor partly of rsil (positive temperature coefficient) lifts
ss_cold but takes ss_hot down by as much and, with its wider bcs spread, raises ff_cold further.
M1 widened to 120 µm at the same current (1/30 replica) gave 16.62 dB at ss_cold, less than the
mirror ratio. Both were scratch runs of the lna_ac deck.

μ at ff_cold is set near 4.6 GHz by code 0, where every bank switch is off and the output has
the least loss, so μ is close to 1/|S22|. M1's gm moves it little (10% more gm lowered μ by 0.004),
while ROUT at 5.9 ohm raised it by 0.012 for 0.15 dB of gain. A smaller CCAS also raised μ but
cost more gain for the same step. The 7 ohm ROUT costs about 0.3 dB at every corner.

## Results

Schematic, one `signoff sim signoff/enktune_lna.toml BENCH --corner CORNER` run per bench and
corner. The figures before are from the same commands on the previous schematics.

| Figure | Corner | Before | After |
|---|---|---|---|
| gain, worst tuned code (lna_ac) | tt | 17.76 dB | 18.42 dB |
| | ss_hot | 16.88 dB | 17.69 dB |
| | ff_cold | 18.34 dB | 18.83 dB |
| | ss_cold | 15.61 dB | 16.80 dB |
| noise figure (lna_noise) | tt | 1.52 dB | 1.43 dB |
| | ss_hot | 1.79 dB | 1.66 dB |
| | ff_cold | 1.28 dB | 1.21 dB |
| | ss_cold | 1.50 dB | 1.34 dB |
| S11, 2.40 to 2.48 GHz (lna_ac) | tt | -11.96 dB | -13.91 dB |
| | ss_hot | -11.39 dB | -13.59 dB |
| | ff_cold | -11.86 dB | -13.29 dB |
| | ss_cold | -9.97 dB | -12.07 dB |
| least μ (lna_stability) | tt | 1.088 | 1.106 |
| | ss_hot | 1.103 | 1.124 |
| | ff_cold | 1.073 | 1.090 |
| | ss_cold | 1.111 | 1.130 |
| tuning range past 2.44 GHz (lna_ac) | tt | 164 MHz | 165 MHz |
| | ss_hot | 105 MHz | 103 MHz |
| | ff_cold | 78 MHz | 79 MHz |
| | ss_cold | 108 MHz | 106 MHz |
| bias start-up, worse ramp (bias_startup) | tt | 0.44 µs | 0.48 µs |
| | ss_hot | 0.59 µs | 0.65 µs |
| | ff_cold | 0.34 µs | 0.37 µs |
| | ss_cold | 0.67 µs | 0.71 µs |
| supply power at the operating point, detector off (scratch `op` of lna_ac) | tt | 2.97 mW | 3.95 mW |
| | ss_hot | 2.64 mW | 3.83 mW |
| | ff_cold | 3.26 mW | 4.07 mW |
| | ss_cold | 1.45 mW | 2.14 mW |

The whole circuit was run once at ss_cold and once at tt after the change (`signoff sim
signoff/enktune_lna.toml calibration`, schematic). The figures before are from the whole
`signoff run` recorded in the README.

| Figure | tt before | tt after | ss_cold before | ss_cold after |
|---|---|---|---|---|
| gain of the tone after calibration | 17.6 dB | 18.29 dB | 15.89 dB | 17.01 dB |
| gain peak of the final code from 2.44 GHz | 48.9 MHz | 50.2 MHz | | 26.8 MHz |
| final code | 9 | 9 | | 5 |
| clocks from reset release to done | 23 | 23 | | 23 |
| supply power after calibration | 3.02 mW | 3.98 mW | 1.56 mW | 2.23 mW |
| M1 gate drift over the search | | 0.07 mV | 0.92 mV | 0.42 mV |
| largest bank-switch Vds | | 0.83 V | | 0.78 V |
| vbias error at reset release | | 0.99 mV | | 2.21 mV |

The calibration bench was not rerun at ss_hot and ff_cold. The tt power rises by 1 mW and stays
below the specification's 6 mW. The final code at tt is the same as before, so its 50 MHz offset
comes from the search and the bank steps rather than from this change.
