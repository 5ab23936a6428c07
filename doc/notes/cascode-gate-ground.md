# Core layout: the cascode gates were not decoupled

Ccas (36 um square, about 1.9 pF, 34 ohm at 2.44 GHz) holds M2's gates at RF ground. On the
core as first redrawn for its RF currents, its bottom plate reached the vss pin through a stack
of single cuts (Via2 to Via4), a 0.4 um Metal2 line 76 um long and one more cut to the Metal3
rail, and M2's gate column reached its top plate through single-cut stacks and 0.4 um wires.
The path was missing from layout/path_resistance.py, so no figure showed it.

## Cause

Every level change of the path was one cut (9 ohm a Via1 to Via4 cut), and the return ran the
length of the core in minimum Metal2. With the current shared equally among M2's fingers, the
path read 94.1 ohm on Magic's R+C extraction: 22.6 ohm from M2's gates to Ccas's top plate and
71.2 ohm from its bottom plate to the vss pin. About 100 ohm in series with Ccas's own 34 ohm
leaves the cascode node's coupling through Cgd2 and Cgs2 unreturned, which loads the input and
eats stability margin.

## Fix

- Ccas's bottom plate is returned to the vss plane next to it through a Metal5 and TopMetal1
  sheet with arrays of TopVia1.
- M2's gate buses are widened and fed from a cut-array stack under Ccas, and from a second pad
  at their right end over the device in TopMetal1; the left pad's Via2 and Via3 arrays run over
  the whole gate column.
- layout/path_resistance.py lists the path (`ccas`) with a budget of 3 ohm, a tenth of Ccas's
  reactance.

The path now reads 0.91 ohm (merged netlist and Magic's own agree, `make merge_check`). DRC and
LVS of lna_core are clean.

## Runs before and after

| Netlist, run | Gain | S11, 2.40 to 2.48 GHz | μ |
|---|---|---|---|
| Magic's per-finger R+C, core_ac@tt and core_stability@tt, before | 17.47 dB | -8.48 dB | 1.100 |
| the same, after | 17.18 dB | -10.57 dB | 1.137 |
| merged R+C, core_ac@tt and core_stability@tt, before (Lg 9.5 nH) | 18.11 dB | -9.80 dB | 1.097 |
| the same, after (Lg 9.5 nH) | 17.85 dB | -11.00 dB | 1.119 |

The gain at tt drops by about 0.3 dB on both netlists, and the match and μ improve. With the input match then
centred (Lg 10.2 nH, note "Input match centred on the merged netlist"), the core's own S11 row
holds at every corner.
