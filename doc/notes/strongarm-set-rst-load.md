# Latch layout: offset from unequal set and rst loads

The first drawn latch missed its systematic offset row at tt on the merged R+C extraction:
0.308 mV against a limit of 0.3 mV, where the schematic gives 0.015 mV (`signoff sim
signoff/strongarm.toml strongarm_offset --corner tt`, with and without `--schematic`, at
a3f116e).

## Cause

The core was already symmetric under a half-turn, and outm and outp carried equal wiring to
0.06 fF. The SR latch and the output buffer, however, sat in one row to the right of the core.
MOM feeds set from the core's upper right corner, close to that row, while MOP, its image, feeds
rst from the lower left corner, so rst ran about 45 um round the lower edge and carried 6.8 fF
against 2.5 fF on set. Each output inverter's gate-drain capacitance couples its output back
onto outm or outp while the two are still falling together, so the heavier rst slowed that
kick on outp alone. On the schematic, 4.3 fF added to rst moved the offset by 0.21 mV at tt,
and 1 fF added to outm moved it by 1.8 mV.

## Fix

The SR latch is split along the same half-turn: NOR B and MBD (set and qa in, qb out) beside
MOM, NOR A and MB1 as their images beside MOP. qb crosses to NOR A round the upper and left edges
in Metal5 and qa, its image, round the lower and right edges. MB2 alone follows MB1, and RT
moved to the right. set and rst, qa and qb now carry equal wiring (outm and outp within 0.001 fF,
xm and xp within 0.0001 fF), and the offset on the extraction is -0.034 mV at tt and within
0.035 mV at every corner.
