# RF current paths of the core and their resistance

## Budgets

A resistance R in series with a capacitor branch of reactance X acts as a parallel loss X²/R
across the tank, whose own parallel resistance Rp is about 245 ohm (Q 8). The gain goes as the
tank's parallel resistance, so one branch costs about 8.7·Rp·R/X² dB. We give each path the
resistance at which its loss stays near a tenth of a dB:

| Path | X at 2.44 GHz | Budget | Loss at the budget |
|---|---|---|---|
| CF (0.91 pF), tank pin through its plates to the vss pin | 72 ohm | 0.5 ohm | 0.21 dB |
| bit 3 (8 units, 0.44 pF), through its switch (Ron aside) | 149 ohm | 0.5 ohm | 0.05 dB |
| bit 2 (4 units) | 299 ohm | 1.0 ohm | 0.02 dB |
| bit 1 (2 units) | 597 ohm | 2.0 ohm | 0.01 dB |
| bit 0 (1 unit) | 1194 ohm | 4.0 ohm | 0.01 dB |
| tank loop's return, vss pin through the decap to the vddt pin | ωL = 31 ohm | 0.15 ohm | 0.34 dB |
| M1's sources to the rfsrc pin | | 0.5 ohm | noise factor +1% |
| rfin pin to M1's gates, metal only | | 0.5 ohm | noise factor +1% |
| M2's drains to the tank pin, and the cascode node | | 3 ohm | |

The return loop sees the inductor's whole current, so its loss is (ωL)²/R, about 940 ohm²/R.
Bit k of weight w gets 0.5 ohm × 8/w, since a branch's loss goes as R·(ωC)²: the four bits
together then cost about twice what the MSB alone does. The input paths add R/50 to the noise
factor and R to the input loop. M2's drains and the cascode node carry only the signal current
into nodes of high impedance, so a few ohm there cost nothing measurable.

## On the extraction

Figures from layout/path_resistance.py on Magic's resistance-and-capacitance extraction of the
core as drawn now (`make extracted`, build/extracted/lna_core_rc_magic.spice). Each path is
P/I² with the current shared equally among the fingers at each end, the reading that the
merged netlist must reproduce within 2% (`make merge_check`, where every path agrees within
0.2%); the script also prints the figure with each end's terminals joined and the worst single
terminal.

| Path | Segments | Total | Budget | Loss or cost |
|---|---|---|---|---|
| CF | tank pin to plate 0.030, plate to vss pin 0.071 | 0.102 ohm | 0.5 ohm | 0.04 dB |
| bit 3 | 0.044, drain net 0.398, sources to vss pin 0.271 | 0.71 ohm | 0.5 ohm | 0.07 dB |
| bit 2 | 0.046, 1.049, 0.437 | 1.53 ohm | 1.0 ohm | 0.04 dB |
| bit 1 | 0.052, 2.923, 0.813 | 3.79 ohm | 2.0 ohm | 0.02 dB |
| bit 0 | 0.066, 6.239, 1.425 | 7.73 ohm | 4.0 ohm | 0.01 dB |
| tank return | vss pin to decap 0.020, decap to vddt pin 0.020, decap channel 0.029 | 0.069 ohm | 0.15 ohm | 0.15 dB |
| M1's sources to rfsrc | | 0.56 ohm | 0.5 ohm | noise factor +1.1% |
| rfin to M1's gates | | 1.38 ohm | 0.5 ohm | noise factor +2.8% |
| M2's gates through Ccas to the vss pin | vcas 0.570, Ccas to vss pin 0.336 | 0.91 ohm | 3 ohm | |
| M2's drains to tank | | 1.56 ohm | 3 ohm | |
| cascode node | | 0.68 ohm | 3 ohm | |

The tank decap's channel is in no netlist, because the kit's quasi-static MOS card has none;
its non-quasi-static form gives 15 to 29 mohm for the 880 fingers (note "Tank decap"), and the
script adds the larger figure to the tank return as a listed term. The Ccas path was missing
from the script until the cascode gates were found undecoupled (note "Core layout: the cascode
gates were not decoupled").

The bank branches and the return together cost about 0.33 dB of gain, against about 0.64 dB at
their budgets. The budgets we miss cost about 0.05 dB of gain and about 0.08 dB of noise figure
in all:

- The bits' drain nets include the switches' own strips: every finger reaches Metal3 through
  its diffusion contacts, the generator's Via1 and a column of Via2, about 8.5 ohm a finger (the
  worst single terminal of each path). For MS3 that is about 0.17 ohm on each side of the
  channel, which the budget's "Ron aside" means to leave out; the wiring alone is inside
  0.5 ohm.
- The small bits' buses are 0.8 and 1.2 um of Metal2 under Metal3 and reach their switches
  through metal4 jumpers between the tracks. Wider buses would take the room between the switch
  rows for 0.03 dB.
- The rfin figure includes the poly contacts (one 15 ohm contact at each end of every finger)
  and the fingers' poly, which we estimate at about 0.5 ohm of the 1.38 ohm; the Metal2 gate
  buses carry the rest. A strap over the device would cut it but couples rfin to the cascode
  node (note "Core layout: a gate strap over M1 coupled rfin to the cascode node").
- The rfsrc strap is 7 um of Metal3 to Metal5 from M1's source bus to the pin at the core's
  edge; 0.06 ohm over its budget adds 0.1% to the noise factor.
