# Extracted core: one merged R+C netlist

Magic extracts each finger of a multi-finger transistor as a transistor of its own. The drawn
core then holds 1,170 transistors where the schematic has 20 (M1 and M2 with 48 fingers each,
the four bank switches with 12 to 96, the reset bypass and inverter, and the tank decap's ten
rows of 88), and Magic's R+C extraction puts 20,416 wire resistors on about 2,000 nodes.

## What we saw

- The kit's PSP model gives a single finger more capacitance than the same finger inside a
  multi-finger device. For a copy of M1 at its bias (0.55 V gate, 1.0 V drain, tt, scratch AC
  run at 1 GHz), 48 separate 2 um fingers gave 146 fF of gate and 67 fF of drain capacitance,
  and one device with w = 96 um, ng = 48 and the same summed junction areas gave 109 fF and
  48 fF. The drain current was the same to five digits. The kit's PCells, its LVS deck and its
  models describe a multi-finger transistor as one device with ng fingers.
- On the per-finger R+C netlist the core's own benches took about 25 minutes each (core_noise),
  the PSP instances being the cost, and the core's S11 missed -9 dB at every corner (note "Core
  S11 on the R+C extraction with every finger separate").
- On Magic's netlists the wiring's resistance moved every bank peak 7 to 25 MHz down and added
  0.17 to 0.26 dB of noise figure (R+C against capacitance only), so a capacitance-only netlist
  leaves out more than the 10 MHz and 0.2 dB that a sign-off may.

## What is done

`make extracted` runs `signoff extract` for Magic's R+C netlist and then layout/merge_fingers.py,
which writes build/extracted/lna_core_merged.spice. Both configurations name that file as
lna_core's extracted netlist.

- Fingers that share model, length, width, gate net, bulk net and diffusion nets become one
  device with ng fingers, the summed width and each diffusion net's summed areas and perimeters.
  Where the schematic draws one transistor as several devices (the tank decap's ten rows), the
  fingers are split into as many devices: pieces of diffusion grouped by how close they lie on
  the wires, so that LVS compares the devices one for one.
- The terminals that one device has on one net are joined into one node, which keeps the net's
  own name where one of them has it (lna_noise reads `xcore.cascode`).
- Joining lets each finger's current skip the strap that it runs along, so each device reaches
  the joined node through a resistor: the resistance with the current shared equally among the
  fingers' terminals, less the resistance with the terminals joined, both to the net's pin (or,
  on an inner net, to the other devices' terminals there). It is worked out for each schematic
  transistor over the joins as the merged netlist has them, because the decap's rows share their
  gate poly. Bulk terminals are joined without one.
- Nodes that join only wire resistors are then eliminated exactly: each net's conductance matrix
  is reduced to the nodes that hold a capacitor, a device terminal, a pin or the net's own name.
  The network is the same at every node that remains, and 17,588 resistors become 1,802.
- Every capacitor is kept.

## Checks

The tests in tests/test_merge_fingers.py take a strap fed from one end, whose correction is
known (14/9 ohm with equal thirds along 1 ohm steps, against 1 ohm joined), a finger on another
gate net that must stay apart, rows split as a schematic draws them, and the exact elimination.
`make merge_check` compares the merged netlist with Magic's own at every corner: each RF path's
resistance with equal finger shares (layout/path_resistance.py) within 2%, and the wiring's
effect (R+C against capacitance only) within 0.05 dB of gain and noise figure and 2 MHz of
every code's peak. Its figures are in the README.

The whole-circuit transient on this netlist takes about as long as on the capacitance-only one
did (note "Whole-circuit transient on the R+C netlist").

## What went wrong first

The first merge took each device's terminals by Magic's order of drain and source, which Magic
writes either way round, so it counted only half of M1's sources, and it worked each decap row's
correction out alone while the merge joins the rows' gates into one node, since their poly is
shared. The tank return then read 0.0587 ohm merged against 0.0694 ohm on Magic's netlist (16%
apart). Terminals are now taken by net, the corrections are worked out for each schematic
transistor over the joins as the merged netlist has them, and a merged device takes one share
for each of its fingers; every path then agrees within 0.2%.
