# Latch extraction: kickback figure at 5 ps steps

comparator_offset prints, beside the offset, how far the held input moves across one strobe
(kickback_mv). On the latch's merged R+C netlist it read 0.65 mV at tt without mismatch and 0.07
to 0.86 mV over 30 samples, against 0.03 mV on the schematic. No row judges that print, but the
whole IP's latch_kickback row (detector_latch, at most 0.5 mV) measures the same effect.

## Cause

The figure is the transient's charge error on the held input, a node that only 1 Gohm ties
down, and not the latch's. The bench steps at most 5 ps. At tt without mismatch, on the merged
netlist (scratch copies of the bench's last run, vdiff = 0):

| Largest step | Held input moved |
|---|---|
| 5 ps | 0.59 mV |
| 2 ps | 0.21 mV |
| 1 ps | 0.06 mV |

On the schematic the move is 0.03 mV at 5 ps and at 1 ps. Splitting only RT into the ten
pieces that the layout draws gave 0.38 mV at 5 ps on the schematic, and 0.03 mV again at 1 ps,
so the error grows with the netlist's nodes rather than with any wire.

## Consequence

detector_latch, run on the latch's merged netlist with the other blocks on their schematics
(a scratch copy of signoff/enktune_lna.toml naming that netlist, tt), gave a kickback of
0.007 mV and no wrong decision, so the whole IP's row is not at risk. We left the step of
comparator_offset as it is, because its offset figures are the whole IP's.
