# Latch layout: set and rst shorted to vss

The first extraction of the drawn latch did not match its schematic. `signoff extract` found 17
nets in the layout against 19 in the schematic, with set and rst (the output inverters' outputs)
joined to vss.

## Cause

Each output inverter (MOM, and MOP as its image) takes its output up a metal3 column from a
stack of cuts on its nMOS drain strip, and its nMOS source reaches the vss spine through a
metal1 bar. The bar was drawn from the source strip's centre with the wire helper, which grows a
line by half its width at each end, so it reached 0.18 um past the source strip and overlapped
the drain stack's metal1 pad, 0.51 um away.

## Fix

The bar now starts at the source strip's outer edge, 0.18 um clear of the drain stack's pad.
The layout then matched the schematic (33 devices after the fingers are merged), and the
output inverters' images still coincide under the half-turn.
