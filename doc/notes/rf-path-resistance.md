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
core (the netlist of core_ac@tt in the clean-clone CI run at 6905f78). Each
path is the effective resistance with each end's terminals taken together; the script also
prints the worst single terminal.

| Path | Segments | Total | Budget | Loss or cost |
|---|---|---|---|---|
| CF | tank pin to plate 0.030, plate to vss pin 0.071 | 0.102 ohm | 0.5 ohm | 0.04 dB |
| bit 3 | 0.044, drain net 0.388, sources to vss pin 0.269 | 0.70 ohm | 0.5 ohm | 0.07 dB |
| bit 2 | 0.045, 1.024, 0.429 | 1.50 ohm | 1.0 ohm | 0.04 dB |
| bit 1 | 0.052, 2.792, 0.787 | 3.63 ohm | 2.0 ohm | 0.02 dB |
| bit 0 | 0.066, 6.239, 1.341 | 7.65 ohm | 4.0 ohm | 0.01 dB |
| tank return | vss pin to decap 0.017, decap to vddt pin 0.008 | 0.025 ohm | 0.15 ohm | 0.06 dB |
| M1's sources to rfsrc | | 0.55 ohm | 0.5 ohm | noise factor +1.1% |
| rfin to M1's gates | | 1.38 ohm | 0.5 ohm | noise factor +2.8% |
| M2's drains to tank | | 1.54 ohm | 3 ohm | |
| cascode node | | 0.67 ohm | 3 ohm | |

The bank branches and the return together cost about 0.25 dB of gain, against about 0.64 dB at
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
  edge; 0.05 ohm over its budget adds 0.1% to the noise factor.

The decap's own figure comes from its note ("Tank decap"); the model has no channel resistance,
which that note estimates at 15 to 29 mohm more.
