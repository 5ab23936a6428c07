# Supply decap layout

layout/decap.tcl draws the supply decap, eight 70 um cap_cmim (CV1 to CV8) from vdd to vss, in
296 um by 180 um (53,291 um2).

## Structure

- The units form a 4 by 2 array on a 74 um pitch. Their bottom plates are one Metal5 sheet on
  vss and their top plates one TopMetal1 sheet on vdd. Outside the MIMs both sheets are only
  the 4 um gaps and the buses, so neither needs a slit: the kit's slit rules for Metal5 and
  TopMetal1 leave MIM areas out.
- The vss bus, 20 um high below the array, is Metal3, Metal4 and Metal5 joined by Via3 and
  Via4 patches. The Via4 keep 3 um from the MIMs (0.81 um is the rule).
- The vdd bus, 12 um high above the array, is TopMetal1 under TopMetal2 joined by TopVia2
  patches.
- A substrate tie ring runs around the block on vss and joins the vss bus through arrays of
  cuts along its bottom side.

Every via over an area is drawn as patches 0.4 um or more apart, as in the core, because Magic
reads an array at minimum spacing back from GDS as one contact.

| Port | Layer | Place (um) |
|---|---|---|
| vss | Metal5, on the vss bus | (148, 20.5) |
| vdd | TopMetal1, on the vdd bus | (148, 166.5) |

## Results

From `signoff run signoff/decap.toml -j 2` at 420a1e1: DRC found no violation, LVS matched 8
devices and 2 ports, and the whole run took 16.6 CPU seconds. `make kit_rules` finds no
wide-metal spacing violation; LU.b is not applicable, since the block has no N+ diffusion.

The row decap_impedance is the magnitude of the impedance from vdd to vss at 2.44 GHz, the decap
alone. Its limit is the project's: 1.5 ohm, a tenth of the VDD bondwire's 15.3 ohm there, so
the chip's supply at the signal frequency is held on chip. The schematic figures are from
`signoff sim signoff/decap.toml decap_impedance --schematic` at each corner, the merged ones
from the run above.

| Corner | Schematic: abs(Z) (ohm) | C (pF) | Merged R+C: abs(Z) (ohm) | C (pF) | ESR (mohm) |
|---|---|---|---|---|---|
| tt | 1.108 | 58.89 | 1.104 | 59.11 | 46.2 |
| ss_hot | 1.007 | 64.78 | 1.005 | 65.00 | 46.2 |
| ff_cold | 1.231 | 53.00 | 1.226 | 53.22 | 46.1 |
| ss_cold | 1.007 | 64.76 | 1.005 | 64.97 | 46.2 |

The kit's MIM model gives 6.9 mohm of ESR on the schematic. Rerunning the merged deck at tt with
one net's wire resistors scaled to a millionth puts 11 mohm in the vdd wiring and 28 mohm in the
vss wiring. The bottom plates of the upper row reach the vss bus only through the plates of the
lower row and the 4 um gaps. The first layout had a 12 um vss bus of Metal4 and Metal5 and gave
53 mohm.

Magic's R+C extraction describes the sheets with only 30 resistors, and as the tank decap note
found for its strap, it shows little of a bus's drop along its length. By hand the vss bus is
about 0.4 ohm from end to end (Metal3 to Metal5 in parallel), so the level above must join vss
along the bus, not at one end.

## Failures on the way

- `make kit_rules` refused the decap: LU.b could not be judged, because the block holds no N+
  diffusion. layout/kit_rules.py now takes `--without-nplus REASON` for a block that has none
  by design; LU.b is then not applicable with that reason, and a block so declared that does
  hold N+ is refused. The Makefile declares the decap so.
- layout/merge_fingers.py refused Magic's netlist of the decap ("no MOS device found"). It now
  takes a netlist whose devices are all passive and only reduces its wires; a netlist with no
  device at all is still refused. The core's merged netlist is byte-identical before and after
  on the same extraction.
