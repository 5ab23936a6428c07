# bias_gen layout

layout/bias_gen.tcl draws the constant-gm bias generator in 134 um by 104 um (13,697 um2) with
Magic's IHP device generators and straight wires. The schematic's wire-load estimates (CW1 to
CW4, 60 fF in all) are gone; the extraction holds 510.6 fF of wiring instead.

## Floorplan

- RISO runs up the left edge as one straight 96 um rppd, vp at its lower end and vpd at its
  upper end. We keep it straight because the kit's LVS deck reads a bent resistor that no PCell
  drew at least w longer, which would simulate too high. Its length sets the block's height.
- CISO (36 um, vpd to vdd) sits above CB (39 um, vbias to vss) beside it. CISO's top plate joins
  a TopMetal1 line to RISO and MP4's gate, and its bottom plate climbs into the vdd rail. CB's
  top plate leaves in a 5 um TopMetal1 strap to the vbias column, and its bottom plate goes down
  into the vss rail. Every level change of both is an array of cuts.
- The pMOS mirrors share one n-well with a tie ring: three rows of 2 um by 10 um fingers, MP3 in
  20 fingers above and 20 below the MP1/MP2 row, so its centroid is theirs. MP1 and MP2 take the
  drain strips of one 18-finger row in the order ABBAABBA between a dummy finger at each end,
  whose gates are tied to vdd. Every gate contact reaches a Metal3 bar on vp through its own
  Via2, and the buses run over the rows as wide as the rows.
- The nMOS sit in two substrate tie rings. The first holds the K pair, RS, the cascode MC2 and
  the start-up injection MST. The K pair is seven one-finger devices with a diffusion each, in
  the order D B B A B B D (A is MN1, B the four fingers of MN2, D dummies on vss), mirrored
  about MN1, so MN1 and MN2 see the same diffusion edges. The second ring holds the replica MR
  and MRC and the start-up pull-down MSN.
- The detector branch (MP4, MPS, MIP) and the start-up pull-up MSP share a second well on the
  right, and MIN has its own ring beside the vss rail.
- The vdd rail runs along the top and the vss rail along the bottom on a substrate tie, both
  Metal1 to Metal4 joined by arrays of cuts. Every tie ring and well ring is tied to its rail.

## Ports

| Port | Layer | Place (um) |
|---|---|---|
| vdd | Metal4, on the top rail | (60, 102) |
| vss | Metal4, on the bottom rail | (60, 2) |
| vbias | TopMetal1, on CB's strap | (60, 31) |
| ibias_det | Metal3, at the right edge | (133, 88) |
| det_en | Metal3, at the right edge | (133, 10.9) |

The inner nets vp, vn, nd, ns, startup, replica, vpd, detector_source and det_en_n are
labelled too, so the extracted netlist keeps their names for probes.

## Results

From `signoff run signoff/bias_gen.toml -j 2` at 420a1e1: DRC found no violation, LVS matched
19 devices and 5 ports, and the whole run took 15.7 CPU seconds. The merged R+C netlist holds
the 80 fingers as 17 devices, the schematic's 15 transistors and two shorted dummy devices that
LVS drops, with 399 wire resistors. `make kit_rules` puts the farthest N+ 11.0 um from a substrate tie (LU.b) and finds
no wide-metal spacing violation.

The row bias_gen_startup is the time from 90% of a 100 ns supply ramp until the replica current
stays within 5% of its final value, with the whole IP's loads on vbias and ibias_det (limit
2 us). The schematic figures are from `signoff sim signoff/bias_gen.toml bias_gen_startup
--schematic` at each corner, the merged ones from the run above.

| Corner | Schematic (us) | Merged R+C (us) | Replica current, merged (uA) | vbias, merged (V) |
|---|---|---|---|---|
| tt | 0.482 | 0.498 | 127.6 | 0.652 |
| ss_hot | 0.646 | 0.669 | 138.8 | 0.706 |
| ff_cold | 0.369 | 0.380 | 112.9 | 0.608 |
| ss_cold | 0.712 | 0.726 | 77.5 | 0.692 |

Mismatch was not simulated.

## The replica current without a device name

The whole IP's bias_startup bench reads `@n.xbias.xmr.nsg13_lv_nmos[ids]`, and Magic names the
devices of an extraction X0, X1 and so on. With bias_gen's merged netlist in a copy of
signoff/enktune_lna.toml, bias_startup at tt stopped with "no such vector as replica".

Our bench reads the same current on a copy of the replica branch that the bench owns: an nMOS
of MRC's size with its gate on the supply, under it one of MR's size with its gate on vbias,
and the copy's top held at vbias by a voltage-controlled source, through a zero-volt source that
measures the current. Every terminal of the copy sits where MRC's and MR's do, and the copy's
gate adds a few fF to CB's 2.3 pF. In a copy of bias_startup with that change in place of
the probe, on the schematic, the final replica current and the settle times equalled the
probe's to the fifth digit at all four corners (0.48172 against 0.48176 us at tt, 0.71171
against 0.71174 us at ss_cold). On bias_gen's merged netlist the same copy gave 0.498 us at tt
and 0.726 us at ss_cold.

## Failures on the way

- V2.c1 at every gate via of the K pair. With gate contacts on one side only, the generator
  centres the cell rather than the diffusion, so the diffusion and its contacts lay 0.095 um
  away from where the script put its vias. The script's `mos` procedure now moves the cell by
  that amount (0.1 um for MSP, whose 0.15 um finger has a 0.3 um diffusion).
- M1.b between the two gate contacts of MR and of MRC: for two 0.13 um fingers the generator
  draws its Metal1 gate pads 0.08 um apart. A Metal1 bar over both closes the gap.
- M1.b beside MSP: its strips lie 0.03 um further out than a wider finger's, so the Metal1 that
  the script took out of them reached the gate pad. The script uses the measured positions.
- Cnt.b where the contacts of a tie ring's sides met those of the vss rail's tie. The ring
  sides now begin at the rail's tie.
- M3.c1 at the first drain via of MN2, 0.015 um inside the end of the nd bus. The bus was
  widened.
- A trial with the generator's own gate bar (`conn_gates 1`) failed M2.b, because the bar lies
  0.105 um beyond the strips' Metal2. The gates are joined in Metal3 instead, as above.
