# StrongARM: offset sigma above 2 mV at fast, hot and 1.08 V

The search_offset row judges the search at ±8 mV, 4σ of a 2 mV latch sigma, and the
comparator_offset_corners row holds that sigma at the four signoff corners. At the ff_hot_low
crossing (ff, 1.08 V, 85 C, fast passives) the latch with a 16/0.5 um cross-coupled nMOS pair
and a 2/0.13 um tail switch gave 2.69 mV over 30 samples (`make crossings`, comparator_offset),
within the specification's 3 mV but above the 2 mV the search budget assumes. At 4σ of that
(10.8 mV) the search testbench, fed with ff_hot_low's held step and spread, ended 61.7 and
63.1 MHz off, for a peak 2.3 codes from an end of the bank.

Cause: at fast, hot and low supply the tail switch discharges xm and xp fastest, so the input
pair integrates for the shortest time before M3 and M4 turn on, and the threshold mismatch of
M3 and M4 reaches the input with the largest share.

Attempts: scratch copies of the strongarm netlist, comparator_offset at ff_hot_low with the
signoff mismatch run's fixed seeds, 30 samples each, so every variant sees the same draws.

| Variant | Latch sigma at ff_hot_low |
|---|---|
| as built then (input 40/0.5, M3/M4 16/0.5, M0 2/0.13 um) | 2.69 mV |
| pMOS pair M5/M6 doubled | 2.75 mV |
| input pair 60/0.5 um | 2.38 mV |
| M3/M4 32/0.5 um | 2.26 mV |
| M3/M4 32/1 um | 2.86 mV |
| M3/M4 48/0.5 um | 2.05 mV |
| M0 1/0.13 um alone | 2.07 mV |
| M3/M4 48/0.5 um, M0 2/0.26 um | 1.86 mV |
| M3/M4 48/0.5 um, input pair 60/0.5 um | 1.82 mV |
| M3/M4 64/0.5 um, input pair 60/0.5 um | 1.71 mV |
| M3/M4 48/0.5 um, M0 1/0.13 um | 1.61 mV |

Fix: M3/M4 48/0.5 um (24 fingers) and M0 1/0.13 um, the last row. A smaller tail current
slows the discharge of xm and xp, so the input pair integrates longer, and the wider M3/M4 have
less threshold mismatch. The input pair and its kickback stay as they were.

Result, `make crossings` and the whole signoff run after the change, 30 samples each:

| Corner | Latch sigma before | after |
|---|---|---|
| ss_cold | 1.50 mV | 1.04 mV |
| ss_cold_high | 1.34 mV | 1.01 mV |
| ff_hot_low | 2.69 mV | 1.61 mV |
| ss_hot_fast_passives | 1.99 mV | 1.26 mV |
| ff_cold_slow_passives | 1.68 mV | 1.19 mV |

The signoff corners' figures are in the README, from the same whole run.

Cost: the decision is slower. In a scratch copy of comparator_offset without mismatch at
ss_cold, outm falls to half supply 1.15 ns after the strobe drive edge for a 1 mV input (0.59 ns
before the change), and q rises 3.2 ns after it (3.7 ns for 0.2 mV), inside the 5 ns clock
phase at 100 MHz. No decision of detector_latch went wrong at any crossing, and its kickback
stayed at or below 0.023 mV.
