# Latch layout: two opens after the SR latch moved

When the SR latch was split into images beside MOM and MOP (note "Latch layout: offset from
unequal set and rst loads"), `signoff extract` found 21 nets in the layout against 19 in the
schematic: the tail split in two, and the pMOS of the lower half (the core's lower well and the
SR latch's lower cells) cut off from vdd.

## Cause

Both were gaps left where wires used to overlap:

- RT had moved to the right, and with it the metal3 piece that had carried the tail bus the
  last 0.3 um from the bus's end to M0's drain stack.
- The lower vdd rail's run out to the vdd strap began 0.2 um past the end of the core's lower
  rail, where the old run had started inside it.

## Fix

The tail bus now runs into M0's drain stack, and the lower rail's run to the strap overlaps the
core's rail. The layout then matched, and DRC was clean.
