# Calibration: held values that remember the previous code

The first whole-circuit runs stopped one or two codes past the peak although the search logic
had no fault. At tt the run from start code 0 kept code 9, 49 MHz from 2.44 GHz, while codes 7
and 8 were closer. The strobe log showed code 8 on hold cap A reading 874.4, 871.2 and 877.1 mV
in three visits, with the tank amplitude the same to 0.2%.

## Cause

We wrote the bench `detector_visits` to reproduce it. It drives the detector and latch through
the search's own phase plan with a sequence of tank levels, so that the top level (0.24 V) is
visited nine times after different predecessors, and it reads each held value before both
strobes that compare it. The held value at the top level spread by 16.7 mV at tt, and it was
low exactly after a weak visit (881.6 mV after a 0.6 level, 892 to 894 mV after a 0.95 to 1.0
level, 0.3 V top in that first run).

The follower's source node (src, 1 pF) is itself a peak detector. Its 5 uA pull-down lowers it
by only about 40 mV over a step, so after a strong code src starts the next track above the new
peak, and after a weak one it starts far below it. The 5 ns track does not erase either state,
so every held value carries part of the previous code's amplitude.

## Fix

A series stack of four minimum switches and a 40 uA mirror now pulls src down whenever both caps
are isolated and neither is reset (from the isolation edge to the older cap's reset, 10 ns). src
then starts every track from a level set by the present tank amplitude alone, and recharges for
10 ns before the hold cap is isolated. We tried 100, 60, 40 and 20 uA at tt with a 0.24 V top:

| Bleed | Held spread | Held step for 1% |
|---|---|---|
| none | 16.7 mV (0.3 V top) | 3.8 mV (0.3 V top) |
| 100 uA | 3.1 mV | 1.43 mV |
| 60 uA | 2.9 mV | 1.48 mV |
| 40 uA | 2.6 mV | 1.57 mV |
| 20 uA | 3.5 mV | 1.90 mV |

At 20 uA the spread grows again as src no longer falls below every level within 10 ns. 40 uA is
kept. The bleed costs held swing, since src is now further from its peak at isolation, but the
swing is now the same on every visit. What is left of the spread is mostly the latch's residual
kick on a cap after its first strobe (1 to 2 mV, either sign).

Rows `held_spread` and `held_step` (detector_visits, every corner, schematic) hold the figures.
