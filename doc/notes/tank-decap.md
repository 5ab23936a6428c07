# Tank decap: thin-oxide nMOS under MIM

The tank's circulating current returns from the bank to the inductor's vddt end through the
tank decap, so the decap must hold at least 100 pF from vddt to vss with at most 0.05 ohm of its
own series resistance at 2.44 GHz. Sixteen 70 um MIM units gave 118 pF in about 78,000 um2. The
new block gives 105 to 113 pF in 110 um by 117 um, the footprint it has inside lna_core.

## Structure

- Ten rows of 88 sg13_lv_nmos fingers, 10.76 um wide and 0.8 um long, gate on vddt, source,
  drain and bulk on vss. In the schematic each row is one device with ng = 88, repeated ten
  times. The fingers take 7,575 um2 of gate.
- Each finger is a poly column over the whole height, contacted in the band between every two
  rows (2 by 2 contacts a finger and band). Metal1 bars over the bands take the gates up.
- Metal2 to Metal5 alternate between a vss plate over each row (9.08 um high, fed by Via1 on
  every source and drain strip and by full Via2 to Via4 arrays) and a vddt bar over each band
  (2 um high, four rows of Via2 to Via4). The plates join the vss strap, and the bars stop
  0.24 um short of it.
- One cap_cmim a row, 98.86 um by 7.88 um, on the row's Metal5 plate: 7,790 um2 and 11.8 pF
  at typical (10.6 to 12.9 pF at the cap corners).
- TopMetal1 is vddt over the whole block but the strap, and holds the MIM top plates. TopVia1
  comes down to the Metal5 bars. TopMetal2 is vddt over the whole block, fed by TopVia2 from the
  TopMetal1 plane.
- Three substrate tie columns divide each row into groups of 15, 29, 29 and 15 fingers, so no
  N+ diffusion is more than 18.4 um from a tie (LU.b).

We chose the finger length for capacitance against the channel's own resistance. A finger of
1 um gave 113 pF at ss_hot. At 0.8 um the block still gives 105 pF there, and the channel
resistance (see below) falls from 41 to 29 mohm. By the same scaling a 0.7 um finger would
leave about 101 pF, too little to spare. The finger width, 10.76 um, is what ten rows
leave of the block's height after eleven 0.8 um bands of poly contacts. More rows would give
more contacts and bars but less gate.

## Terminals

Coordinates are from the block's lower-left corner (X0, Y0), in um. The proc returns the two
rectangles.

| Terminal | Layers | Where |
|---|---|---|
| vss | Metal3, Metal4, Metal5, TopMetal1, joined by Via3, Via4 and TopVia1 arrays | x 0 to 8, y 0 to 117 |
| vddt | TopMetal2 | x 0 to 110, y 0 to 117, reachable along y 105 to 117 |

The TopMetal1 vddt plane runs from x 9.64 to 110, and TopMetal2 has nine 2 um holes at x 27.5,
55 and 82.5 and y 29.25, 58.5 and 87.75. The Metal3 to Metal5 plates reach x 109.7, and the
diffusion lies within x 0.97 to 109.03.

## Results

The block was checked on a configuration of its own in build/ (kind analog, the four corners of
signoff/lna_core.toml, one cell with parasitics = "rc", the vss pin on Metal3 at (4, 58.5) and
the vddt pin on TopMetal2 at (4, 113)) with `signoff run build/tank_decap.toml`. Its deck drives
vddt from {vdd} with ac 1, ties vss to ground, and takes C and R from 1/I at 2.44 GHz and the
gate current from the operating point. DRC, LVS and the R+C extraction passed.

```
xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
  --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc -o build/netlist circuits/tank_decap.sch
magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc build/tank_decap_wrapper.tcl </dev/null
signoff run build/tank_decap.toml
```

The wrapper holds the helper procs of layout/lna_core.tcl, sources layout/tank_decap.tcl, calls
`tank_decap 0 0`, labels the pins and writes build/layout/tank_decap.gds.

| Corner | C (pF) | ESR (mohm) | Gate current (uA) |
|---|---|---|---|
| tt, 1.2 V, 27 C | 109.09 | 29.90 | 3.67 |
| ss_hot, 1.08 V, 85 C | 105.45 | 29.55 | 0.75 |
| ff_cold, 1.32 V, -40 C | 112.86 | 30.26 | 13.45 |
| ss_cold, 1.08 V, -40 C | 107.36 | 29.61 | 0.30 |

At tt, 18 mohm of the ESR lies in the vddt wiring (4.4 of it in TopMetal2 between the pin and
the first TopVia2), 10 mohm in the vss wiring and 1.4 mohm in the devices. We split it by
rerunning the extracted deck with one net's resistors scaled to a millionth.

The decap sees vddt from 1.08 to 1.32 V, the thin oxide's 1.2 V with 10% either way. At
1.08 V, ss and -40 C a finger holds 99% of the capacitance it has at 1.32 V, so the channel is
inverted at every corner. The gate current is at most 13.5 uA, at ff_cold.

## What the extraction does not show

- The kit's quasi-static model of sg13_lv_nmos has no channel resistance. The model's own
  non-quasi-static form (rfmode = 1, one finger, its per-device gate contact taken out) gives
  20.5 mohm at tt, 29.2 at ss_hot, 14.9 at ff_cold and 17.5 at ss_cold for the 880 fingers,
  poly included. It goes with the square of the finger length at equal area.
- Magic's R+C extraction finds no drop along the vss strap: the ESR was 29.81 mohm with the vss
  pin at the strap's lower end and 29.90 at its middle. The strap itself is 0.16 ohm end to
  end, so the level above must join its vss along the strap's length, not at one point.

## Failures on the way

- The first R+C extraction gave 48 mohm, then 54 mohm with one poly column a finger. Magic reads
  a Via1 or TopVia1 array at minimum spacing back from GDS as one contact and lumps it at its
  centre, so each 35 um Via1 bar and each TopVia1 bar took its current at one point, and the
  Metal1 to Metal5 bars carried it sideways. Drawn as patches at least 0.3 um apart, each of
  which stays a contact of its own, the same cuts gave 29 mohm. Arrays of Via2 to Via4 over
  1.43 um or more are drawn at the wider spacing and were never lumped.
- The first DRC failed TV1.d at the block's lower edge, where TopVia1 on the lowest bar lay
  0.40 um inside TopMetal1. TopVia1 now keeps 0.42 um off the block's edges.
- Without the holes, TopMetal2 fails Slt.c.TM2 (no slit in a plane over 30 um).

## In the core

The block now sits inside lna_core beside CF, its vss strap joined by the core's Metal5 and
TopMetal1 vss plane over y 36 to 105 of its 117 um, its vddt pin beside the tank pin. To halve
the extraction's nodes the Via1 over the gate contacts is one patch a band for every four
fingers, each source and drain strip has one Via1 patch, and the TopVia1 patches are 3.4 um on a
4 um pitch: the block's own bench then gave 109.09 pF and 30.27 mohm at tt. On the core's R+C
extraction the loop from the core's vss pin through the decap to its vddt pin is 0.025 ohm
(note "RF current paths of the core and their resistance"), and `make kit_rules` puts the
farthest N+ point of the core 18.38 um from a substrate tie, in this block. Mismatch was not
simulated.
