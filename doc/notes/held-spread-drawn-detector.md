# Held spread on the drawn peak detector

On the merged R+C netlist of the drawn detector (layout of 99c64a6, CC 340 fF, hold caps 200 fF) the whole
IP's held_spread row (detector_visits, at most 4 mV) misses at two corners. This note gives what we
found and what we tried. The row is not yet met.

| Corner | Schematic, CC 200 fF | Merged R+C netlist, CC 340 fF | held_step on the extraction |
|---|---|---|---|
| tt | 2.59 mV | 3.70 mV | 1.63 mV |
| ss_hot | 3.63 mV | 3.82 mV | 1.85 mV |
| ff_cold | about 2.6 mV | 4.81 mV | 1.64 mV |
| ss_cold | about 2.6 mV | 4.03 mV | 2.00 mV |

## Cause

The spread comes almost entirely from the reads of a cap when it is old. Between the two reads of a
cap the other cap is reset and tracks the next level, and the first cap moves by 3 to 5% of the
other cap's change. Every such run below is the detector_visits deck at ff_cold in ngspice with only
the detector's netlist swapped, and the figures are the deck's own held_spread_mv and held_step_mv.

| Detector netlist at ff_cold | held_spread | held_step |
|---|---|---|
| schematic, CC 340 fF, with the latch | 3.72 mV | 1.60 mV |
| the same without the latch | 0.56 mV | 1.57 mV |
| merged R+C netlist | 4.81 mV | 1.64 mV |
| the same, every coupling of a hold node to another signal moved to vss | 3.88 mV | 1.55 mV |

- The latch is the main path. Without it the old and new reads agree within 0.01 mV. Its 40 um input
  pair couples hold_a and hold_b through the shared tail while the latch is precharged, so the
  schematic alone gives 3.72 mV at ff_cold with CC at 340 fF. The larger CC raises the held swing, and
  the spread with it.
- The drawn wiring adds about 0.9 mV at ff_cold. Each hold node carries 2.1 fF to its feed (mostly the
  track switch's own strips), 2.0 fF to rlev and 1.0 fF to the other hold node, against about 205 fF
  of hold cap.

## Larger hold caps tried

Larger hold caps dilute both paths. With the feed resistor scaled down so that the feed's RC stays at
about 1 ns, the schematic gave at ff_cold:

| Hold cap | held_spread | held_step |
|---|---|---|
| 200 fF (as drawn) | 3.72 mV | 1.60 mV |
| 300 fF | 2.93 mV | 1.58 mV |
| 400 fF | 2.61 mV | 1.60 mV |

We drew 400 fF caps (19.69 by 13.55 um, feed rppd 1 um wide, 4 um dummies) at 4ae290b. DRC, LVS and
the two kit rules passed, but the whole IP's detector_visits on that merged netlist gave
(`signoff sim signoff/enktune_lna.toml detector_visits --samples 0 -j 2`):

| Corner | held_spread | held_step |
|---|---|---|
| tt | 3.22 mV | 1.64 mV |
| ss_hot | 5.19 mV | 1.85 mV |
| ff_cold | 3.56 mV | 1.61 mV |
| ss_cold | 8.68 mV | 2.41 mV |

The slow corners got worse. A run at ss_cold with the cap's own value read at the end of each reset
shows why: the reset switches (2 and 4 um, sized for 200 fF) no longer finish in 5 ns. The reset
value ranged from 0.648 to 0.670 V while rlev stayed at 0.647 to 0.649 V, so each cap remembers the
value it held two visits before, and the new reads at the top level ranged over 8.7 mV. We reverted
to 200 fF at bf62baa.

## Open

A fix must cut the latch's coupling and still finish every reset at ss_cold. Candidates, none yet
simulated:

- larger hold caps with a reset that finishes at ss_cold. Widening the reset and track switches in
  proportion is not enough: on the schematic at ss_cold with 400 fF caps and every switch twice as
  wide, the reset value still ranged from 0.652 to 0.665 V against rlev at 0.648 to 0.650 V, and
  held_spread was 5.18 mV (held_step 2.08 mV), because the transmission gates have little overdrive
  at that level;
- a hold cap near 300 fF, checked at ss_cold first;
- less coupling in the wiring: the hold tabs farther apart, and rlev kept off the column between them.
