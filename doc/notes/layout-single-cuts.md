# Core layout: single cuts in the tank loop

The first drawn core passed every row on Magic's capacitance-only extraction and gave 1.95 dB at
its best code at tt on its resistance-and-capacitance extraction (19.48 dB on capacitance alone,
19.57 dB with every wire resistance of that netlist shorted). The whole IP on that netlist gave
2.5 dB of gain and a noise figure of 4.02 dB at tt.

## Cause

The layout script brought every level change up through one cut (9 ohm a Via1 to Via4 cut,
2.2 ohm a TopVia1, 1.1 ohm a TopVia2). The tank pin reached the bank's top plates through one
Via4, one TopVia1 and two TopVia2 cuts (about 15 ohm), each bank unit and CF reached its bus
through one Via4, and the bank returned to a vss label at the far corner through a 0.4 um
Metal4 line and a 0.8 um Metal3 rail (60 to 80 ohm from the vss pin to the switches' sources).
A series resistance R in a capacitor branch of reactance X is a parallel loss X²/R across the
tank, so 15 ohm in series with the whole bank left it a Q of about 3.

## Fix

layout/lna_core.tcl was redrawn for the tank's current (note "RF current paths of the core"
gives each path's budget and its resistance on the new extraction):

- a TopMetal2 sheet over the bank's TopMetal1 plates and CF, with the tank pin on it at the
  core's top edge beside the decap's vddt pin;
- each unit's bottom plate down a Metal5 tab to its own Metal4 track, through an array of Via4
  kept 0.81 um from every MIM (rule MIM.i), and each track landed on its bit's bus through an
  array of Via3;
- the switches drawn with every strip up to Metal3 through a column of cuts, drains into a
  bus above the device and sources into one below it;
- a Metal5 and TopMetal1 vss plane under the switches and beside CF, joined to the tank decap's
  vss strap, the vss pin placed there;
- the tank decap drawn inside the core beside CF, so the whole tank loop is one layout;
- M1's sources into a wide strap to the rfsrc pin at the core's left edge, and its gate buses
  widened and fed from both ends.

Every via over an area is drawn as patches 0.4 um or more apart, because Magic reads an array
at minimum spacing back from GDS as one contact at its centre.
