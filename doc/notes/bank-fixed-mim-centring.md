# Bank: the fixed MIM's slip left the calibration inside its limit

The planted slip tests/faults/bank_fixed_mim.patch draws the bank's fixed MIM CF 30% large. It
must be caught by model_calibration_peak (at most 60 MHz from 2.44 GHz). With CF 25 µm square
(0.94 pF) it was not: one `signoff sim signoff/enktune_lna.toml model --corner ss_hot` on a
patched copy, nominal and 2 mismatch samples, ended 52.95 to 53.59 MHz off.

## Cause

The slip lowers every code's peak by about 167 MHz at ss_hot. The search then ends on code 0,
and the row reads how far code 0 still lies below 2.44 GHz. With 0.94 pF code 0 sat at 2.554 GHz
at ss_hot (4.3 codes beyond 2.44 GHz) while the other end of the bank, code 15 at ff_cold, lay
only 2.8 codes (42.7 MHz, row tuning_range) beyond it: the bank was off centre towards high
frequencies, and that spare reach at the high end absorbed most of the slip.

## Attempts

Each on a copy with CF changed in the schematic and the layout script together, the model bench
on the extracted core at one corner a run, nominal, 2026-12-25 (`signoff sim ... model --corner C
--samples 0`). "Peak" is the unforced model_calibration_peak, "forced" is model_forced_offset.

| CF side | CF | 2.44 GHz from code 0 at ss_hot | from code 15 at ff_cold | peak ss_hot, ff_cold | forced ss_hot, ff_cold | peak at ss_hot with the slip |
|---|---|---|---|---|---|---|
| 25.0 µm (before) | 0.94 pF | 4.3 codes | 2.8 codes | 7.6, 19.8 MHz | 36.0, 42.7 MHz | 53.6 MHz |
| 25.3 µm | 0.96 pF | 3.8 codes | 3.5 codes | 22.4, 24.1 MHz | 44.5, 44.4 MHz | 69.6 MHz |
| 25.5 µm | 0.98 pF | 3.5 codes | 3.9 codes | 13.5, 16.8 MHz | 35.3, 36.9 MHz | 79.6 MHz |
| 25.7 µm | 0.99 pF | 3.2 codes | 4.4 codes | 4.6, 9.4 MHz | 26.2, 29.4 MHz | 90.1 MHz |
| 26.0 µm | 1.02 pF | 2.6 codes | | 12.5 MHz at ss_hot | 64.7 MHz at ss_hot, missed | |

The 25.0 µm figures are from the whole CI run at 7d85e79 (clean, nominal runs) and the
patched-copy run above. At 26 µm the forced-offset search ends on code 0 at ss_hot (note "Search: forced ±8
mV offset near the end of the bank"), so the forced row has a cliff between 25.7 and 26 µm.

## Fix

CF is drawn 25.5 µm square (0.98 pF), in circuits/tune_bank.sch and layout/lna_core.tcl. 2.44
GHz now lies 3.5 codes inside the bank's high end at ss_hot and 3.9 codes inside its low end at
ff_cold. Of the sides tried it keeps both ends about the same distance from trouble: a 30% slip leaves
code 0 at 2.360 GHz at ss_hot, 19.6 MHz past the 60 MHz limit, and at 26 µm, where the
forced-offset search fails at ss_hot, 2.44 GHz lies 0.9 code nearer code 0 than at 25.5 µm.

No row's worst figure got worse at the corners run here (lna_ac and lna_stability at the four
corners, extracted core, and the model bench, nominal, at each; 2026-12-25): tuning_range 42.7
to 59.4 MHz (ff_cold), gain 16.89 dB either way (ss_cold), S11 -10.86 to -10.88 dB (ff_cold), μ
1.084 to 1.087 (ff_cold), model_forced_offset at most 38.3 MHz (ss_cold) against 42.7 MHz. The
regenerated slip draws CF 29.07 µm square, 30% more area than 25.5 µm.
