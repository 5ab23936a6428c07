# StrongARM latch layout

The latch is drawn by layout/strongarm.tcl in 71.8 um by 26 um (1,867 um2, guard ring
included). Its offset depends on how well the two halves match, so the core is drawn once and
placed again turned through half a circle about the input pair's centroid. The turn carries
M1 onto M2, M3 onto M4, M5 onto M6, S1 and S3 onto S2 and S4, MOM onto MOP, and every wire of
xm, outm, inp and set onto its image on xp, outp, inn and rst. Each pair of nodes then sees the
same wiring, and any difference on the extraction comes from the few parts that have no image.

## Floorplan

- **Input pair.** One row of 5 um by 0.5 um fingers: a dummy at each end, then M1 (A) and M2
  (B) in pairs of fingers that share a drain, in the order A B B A B A A B. The pattern is its
  own complement under the turn, so both devices have their centroid on the row's centre. M1's
  gates are contacted above the row and its drains rise to the xm bus; M2's do the same below.
  The tail strips meet a metal3 bus along the row's middle. Each dummy's gate and outer strip
  are tied to the tail strip beside it.
- **Cross-coupled pairs.** M3 (24 fingers of 2 um) runs above the pair, centred on the same
  axis, with a dummy tied to xm at each end; its sources drop to the xm bus, its drains rise to
  the outm bus and its gates take outp from the bar above it. M4 is its image below the pair.
  M5 sits over M3 on the axis in the upper well, with a dummy on vdd at each end; M6 is its
  image.
- **Precharge switches.** S3 and S1 share their vdd strip at the upper well's left end, with
  xm brought up to S3 in metal3. S2 and S4 are their images.
- **Cross-coupling.** outp climbs the left side in metal4 to M3's and M5's gates, and outm
  comes down the right side to M4's and M6's.
- **Clock.** A metal4 loop round the core feeds S1 to S4 from both sides and M0 from the left.
- **Output inverters and SR latch.** MOM sits at the right end of M3, its gate on the outm bus.
  NOR B and MBD stand beside it, NOR A and MB1 are their images beside MOP, and qa and qb cross
  between them in metal5 round opposite edges. MB2 follows MB1 at the lower left and drives q.
- **Tail.** M0 sits at the left end of the tail bus and RT at the right end, in ten straight
  pieces of 19 um joined by metal (190 um, as the schematic's single device).
- **Supplies.** A substrate guard ring runs round the block, with a metal2 vss spine down each
  side of the core. Each well has its own tie row under its vdd rail, and the rails meet a
  metal2 strap at x = 24 um.

| Pin | Layer | Place |
|---|---|---|
| inp | Metal1 | left end of M1's gate bus |
| inn | Metal1 | right end of M2's gate bus |
| clk | Metal4 | left side of the clock loop |
| q | Metal2 | MB2's drain, lower left |
| vdd | Metal2 | vdd strap |
| vss | Metal1 | guard ring, right side |

## Checks

signoff/strongarm.toml holds the latch alone on its merged R+C netlist
(build/extracted/strongarm_merged.spice, 101 fingers merged into 33 devices). The run
`signoff run signoff/strongarm.toml -j 2` at 8b2057e passed DRC, LVS (30 devices and 6 ports
match once the shorted dummies drop out), pex (143.2 fF and 767 resistors of wiring), its row
and its planted fault (SIGNOFF PASS) in 103 CPU seconds (58 s of wall time).
layout/kit_rules.py finds no LU.b or wide-metal violation (the farthest N+ lies 12.5 um from a
tie).

On the merged netlist outm and outp carry 25.950 and 25.951 fF, xm and xp 17.201 fF each, and
inp and inn 7.826 fF each.

## Systematic offset

strongarm_systematic_offset is the latch's offset without mismatch, found by bisection to 0.01
mV with each input held on 200 fF at 0.83 V (benches/strongarm_offset.sp). The schematic is
symmetric, so what the extraction shows is the layout's. We hold it to 0.3 mV. On the schematic
1 fF added to outm alone moves it by 1.8 mV at tt.

| Corner | Schematic | Merged R+C |
|---|---|---|
| tt | 0.015 mV | -0.034 mV |
| ss_hot | 0.015 mV | -0.005 mV |
| ff_cold | -0.015 mV | 0.015 mV |
| ss_cold | -0.005 mV | -0.005 mV |

These come from `signoff sim signoff/strongarm.toml strongarm_offset --corner CORNER`, with
`--schematic` for the schematic, at 9c7a04a; the whole run at 8b2057e gave the same four values
on the merged netlist.

The planted slip (tests/faults/strongarm_outm_detour.patch) draws outm's riser with a metal4
hairpin, about 1.4 fF more on outm than on outp. The row reads 0.49 to 0.91 mV under it, outside
its limit at every corner.

## Offset sigma

The whole IP's bench comparator_offset, at tt over 30 mismatch samples, run on the latch alone
with `signoff sim benches/strongarm_sigma.toml comparator_offset --corner tt --samples 30 -j 2`
(with `--schematic` for the schematic) at 4afaa96:

| Netlist | Sigma, 30 samples |
|---|---|
| schematic | 1.221 mV |
| merged R+C | 1.560 mV |
| merged R+C, devices listed in the schematic's order (scratch copy) | 1.211 mV |

The first two differ by 0.34 mV, more than the 0.3 mV that we allow the layout to add, but the
difference is the sampling's and not the layout's. Each sample draws the mismatch of every
device in the order that the deck lists them. The merged netlist lists its devices in another
order and holds more of them (the dummies and RT's pieces), and the bench's kit cells are
extracted too, so a sample of one run shares no draw with the same sample of the other. Thirty
samples leave each sigma a standard error of about 0.16 mV. The third row is the same merged
netlist with its device lines reordered, and it moves the sigma by 0.35 mV on its own.

For a finer reading we ran the latch's own bench over 100 samples at tt (`signoff sim
signoff/strongarm.toml strongarm_offset --corner tt --samples 100`, at e002ebf): 1.329 mV on the
schematic and 1.302 mV on the merged netlist, each with a standard error of about 0.09 mV. The
layout adds no sigma that these runs can resolve (-0.03 mV, within 0.13 mV).

## Parts without an image

M0, RT, MB2 and the pins have no image. M0 and RT hang on the tail, which both halves share,
and the tail bus runs as far past the pair on the right as on the left. MB2 loads qn, two gates
beyond the latch's outputs.
