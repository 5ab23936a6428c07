# Core layout: a gate strap over M1 coupled rfin to the cascode node

To bring M1's gate resistance inside its 0.5 ohm budget we tapped both gate buses between the
strips (a Metal3 island, Via2 and Via3 at every other strip) up to a Metal4 and Metal5 strap
laid over the whole device. On Magic's capacitance extraction of that layout the strap added
13 fF from rfin to the cascode node and 23 fF from rfin to rfsrc, and the core's own bench at tt
(core_ac on the resistance-and-capacitance extraction, ideal tank decap, replica bias) fell from
16.75 dB to 16.09 dB at the worst tuned code, with S11 from -7.6 dB to -6.0 dB. The
rfin-to-cascode part is multiplied by the stage's voltage gain at M1's drain and moves the input
resonance.

## Fix

No metal runs over M1. The gate buses are widened to 0.7 um in Metal2 and fed from both ends:
the left end from the rfin strap, the right end through a TopMetal1 strap laid over the rfsrc
strap (which puts the extra capacitance from rfin to rfsrc, in parallel with Cex). The gate path
from the rfin pin to M1's gate terminals is 1.38 ohm on the R+C extraction, of which about
0.5 ohm lies in the poly contacts and the fingers' poly; a Metal2 bus fed from one end had given
2.25 ohm.
