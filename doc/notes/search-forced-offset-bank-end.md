# Search: forced ±8 mV offset near the end of the bank

Row model_forced_offset runs the model with the latch offset forced to +8 and -8 mV from all
16 start codes. With the bank's fixed MIM CF drawn 26 µm square (1.0 pF), the row missed at
ss_hot: 64.73 MHz against 60 MHz, while tt, ff_cold and ss_cold gave 34.4 to 41.9 MHz.

## Cause

At ss_hot 2.44 GHz lay between codes 2 and 3, 2.5 codes from code 0. The held swing there is
about 122 mV at -25 dBm and the detector's slope about 0.52 V/V at a loaded Q near 7, so the
held values of code 0 and of the codes near the peak differed by at most 7.3 mV, less than
the forced 8 mV. The gain tilt of the core also favours code 0. The sweep's pairs near that end
are clipped, and the offset's sign relative to "peak above the midpoint" is the same for every
pair of the sweep (see the note on the search's offset budget), so the coarse top went to code 0
and the clipped sweep kept it: from start codes 0, 4 and 14 at -8 mV the search ended on code 0.

## Attempts

1. The search as built, CF 26 µm: 64.73 MHz at ss_hot (model, extracted core, whole run of
   2026-12-24 on the model branch).
2. The sweep's centre clamped to codes 4 to 12 instead of 1 to 14, so that its pairs are never
   clipped: 35.5 MHz at ss_hot with the offset forced, but the search testbench
   (tests/test_tune_fsm.py) failed: with an ideal latch, peaks within about 1.5 codes of either
   end of the bank ended up to 2 codes off, because the unclipped sweep cannot reach them. Not
   kept.
3. The bank recentred: CF drawn 25 µm square (0.94 pF, about 77 fF less), in the schematic and
   the layout script. 2.44 GHz now lies 4.3 codes from code 0 at ss_hot and 2.8 codes from
   code 15 at ff_cold (the model's own AC runs at each corner, extracted core). Kept.

## Figures after the fix

`signoff sim signoff/enktune_lna.toml model --corner C`, one run a corner, the four side by side,
model on the extracted core with the other blocks as schematics, 2026-12-24 and 25: model_forced_offset 34.95 MHz
at tt, 35.98 MHz at ss_hot, 42.73 MHz at ff_cold and 38.94 MHz at ss_cold. The same runs gave
the unforced model_calibration_peak up to 16.6, 36.0, 20.5 and 12.9 MHz over six mismatch
samples.

The ss_cold run first lost its sixth mismatch sample: the detector transfer deck failed at the
transient's first point (node ibias). The model bench now adds the same 1 Tohm shunt to its
detector decks as to its small-signal decks, and all six samples gave values.

The cut costs tuning margin at the bank's high end: row tuning_range at ff_cold fell to 42.7 MHz
and at ss_hot rose to 113.9 MHz (`signoff sim ... lna_ac` at each, extracted core). μ at ff_cold
fell from 1.091 to 1.084.

It also changes what the planted slip of the fixed MIM (drawn 30% large) does. The bank now
reaches 2.55 GHz at the slow corners, and the slip moves its code 0 down by about 167 MHz, to
about 54 MHz beyond 2.44 GHz: model_calibration_peak then reads 52.95 to 53.59 MHz at ss_hot
(one model run on the patched copy, nominal and 2 samples), inside its 60 MHz limit, so that
row no longer catches it. The forced-offset row does (75.8 MHz at ss_hot in the same run). The
cap was not moved back to catch the slip; signoff/pending lists the miss.

## Afterwards

CF was later drawn 25.5 µm square (0.98 pF), between the 1.0 pF that failed here and the 0.94
pF of the fix, so that 2.44 GHz lies 3.5 codes inside the bank at ss_hot and 3.9 codes at
ff_cold and the slip is caught by model_calibration_peak again (note "Bank: the fixed MIM's slip
left the calibration inside its limit"). The forced row then read 35.3 MHz at ss_hot and 36.9
MHz at ff_cold (model, nominal, one run a corner).
