# Peak detector layout

layout/peak_detector.tcl draws the detector in 130 by 80 um with the kit's device generators and
straight wires. The top edge is the tank edge. CC sits on it right over the follower, with the
tank pin on CC's bottom plate at the edge, so the tank wire is a 4 um patch of Metal5. CC's top
plate is the gate and comes down a TopMetal1 tab to MF, and RG's gate end joins that tab.

- MR, MF and MR2 stand in one row in that order, each in an isolated p-well tied to its source
  through its guard ring. Every finger is 5 by 0.25 um, and each well holds a dummy finger at both
  ends, tied to the strip beside it.
- CHA and CHB sit side by side about the axis x = 100 um with a dummy on each outer side, all four
  bottom plates on one Metal5 vss plate. Above them the reset pairs, the track pairs and the feed
  resistors mirror about the same axis, and each hold node leaves its cap on a TopMetal1 tab
  beside the axis.
- MP0 and MP1 share one row of ten 8 um fingers, ABBA, with a dummy at each end. MB and MN1 share
  their source, with a dummy at each end.
- The control inverters stand beside the switches they drive, and the bleed chain is four
  single-finger devices that share their guard rings, with MBLS beside them.
- Every transistor has its own guard ring. The farthest N+ lies 1.6 um from a tie (LU.b, 20 um).

CG, CS and CR fill the rest of the top edge. src leaves CS and rlev leaves CR on TopMetal1 tabs,
and src runs to the feed resistors on a Metal5 trunk.

## Isolated p-wells

Magic's generator for the kit draws a deep n-well (nBuLay) under a box with an n-well ring and an
n-tap ring round it (`sg13g2::deep_nwell_draw`). The kit's extraction does not count a p-well over
the deep n-well as substrate, so each nMOS in it gets its well as its own bulk net, which the
guard ring ties to the source here. One deep n-well serves all three wells, with a 1 um n-well
strip between neighbours.

Two of the kit's rules ask for more than the generator draws:

- nmosi.d wants 0.62 um of n-well over nBuLay unbroken round the well, and the generator's nBuLay
  covers only 0.365 um of its ring. We paint the deep n-well under the whole ring.
- nmosi.b wants nBuLay 1.24 um beyond the well's active area. Active keeps 0.6 um inside the ring,
  which gives 1.39 um.

The kit extracts no junction between a well and the deep n-well. Its Magic extraction file leaves
the well capacitances as "TBD", and its KLayout LVS deck extracts an isolbox device only inside
the isolbox cell's recognition marker. From the kit's dpwdnw diode (0.967 fF/um² and
0.436 fF/um at zero bias) the wells of MR and MR2 (38.7 um², 25.4 um) hold about 42 fF each and
MF's (33.9 um², 24.2 um) about 37 fF at 0.4 V of reverse bias, half the 90 fF that the schematic
had estimated. The estimates had to leave the schematic, because signoff's lvs refuses ideal
elements, so neither netlist carries the wells now. Added by hand to a copy of the merged netlist,
the three capacitors move the held step by -0.009 mV at tt and -0.004 mV at ff_cold.

## Figures

Row detector_held_step (benches/detector_step.sp): the schematic from
`signoff sim signoff/peak_detector.toml detector_step --schematic` at each corner at 6c472ce, the
merged R+C netlist from `signoff run signoff/peak_detector.toml -j 2` at 7d7b405, whose layout
differs from 6c472ce's by one unconnected Metal4 patch.

| Corner | Schematic (mV) | Merged R+C netlist (mV) | Limit (mV) |
|---|---|---|---|
| tt | 1.626 | 1.555 | at least 1.5 |
| ss_hot | 1.653 | 1.565 | at least 1.5 |
| ff_cold | 1.613 | 1.546 | at least 1.5 |
| ss_cold | 2.183 | 2.143 | at least 1.5 |

The same run passed DRC with no violation, matched 44 devices and 11 ports in LVS, and found
202.9 fF and 1352 resistors of wiring. It took 3.5 CPU minutes (1 minute 47 s on two cores), and
one bench run on the merged netlist takes about 50 s against 20 s on the schematic.

An AC run of the block alone at tt and 2.44 GHz puts the detector's load on the tank at 20.3 fF
with det_en high and 16.8 fF with it low on the merged netlist, against 12.9 and 8.7 fF on the
schematic. The architecture (section "Output tank and capacitor bank") allows the detector under
15 fF of the tank's 2.13 pF. The extra 7 fF, CC's bottom plate over the substrate and the gate's
wiring seen through CC, moves the tank about 4 MHz down at every code. The difference between
det_en high and low, which the search's accuracy depends on, is 3.5 fF.

## Held step missed on the first extraction

The first extraction held 1.39 mV at tt against 1.51 mV on the schematic, under the 1.5 mV limit
(first version of detector_step, layout of e5544cc, schematic without the wells' estimates).

Cause: the gate node carried 7.3 fF of wiring, most of it CC's bottom plate over the substrate,
and each hold node sat beside a feed column and an rlev column of metal3 (2.8 fF to each). On the
schematic at tt and with that bench, 6 fF added on the gate cost 0.061 mV of held step and the two
couplings 0.037 mV.

Fix:

- CC's top plate is now the gate and its bottom plate the tank, so the plate's capacitance loads
  the tank instead of the divider.
- CC grew from 200 to 340 fF (15 by 15 um), which raised the schematic's held step by 0.06 mV at
  tt and makes the divider less sensitive to the gate's wiring. RG and CC now settle in 7 ns.
- The feed reaches the P switch round the outside of the pair, and rlev joins the two sides in
  each row, so that only hold strips share columns.

The whole IP's detector rows still hold on the changed schematic at tt
(`signoff sim signoff/enktune_lna.toml BENCH --corner tt --samples 0`, schematic, at a35fb74):

| Row | Figure | Limit |
|---|---|---|
| held_step | 1.589 mV | at least 1.5 mV |
| held_spread | 2.899 mV | at most 4 mV |
| detector_phase | 0.075 mV | at most 0.5 mV |
| latch_decisions | 0 | at most 0 |
| latch_kickback | 0.016 mV | at most 0.5 mV |

On the merged R+C netlist the whole IP's held_spread misses at ff_cold (4.81 mV) and ss_cold
(4.03 mV). Cause and what was tried are in the note "Held spread on the drawn peak detector".

## Bench read the tone's phase rather than the step

The first detector_step compared cap A with cap B across visits at 2.44 GHz, and the same netlist
gave 1.38 to 2.28 mV as the order of the visits changed. A 20 ns step is 48.8 periods of the
tone, so each visit isolates its cap at another phase of it, and the bias is still settling
during the first visits. With one order of visits, moving the tone to 2.45 GHz alone took the
schematic's figure at tt from 1.80 to 1.63 mV.

Fix: the tone is 2.45 GHz, 49 periods to a step, so that every cap is isolated at one phase (the
tank's amplitude there is 0.2% below its peak), and each cap's step is read on that cap alone, in
an order (top, step, step, top) in which a drift linear in time cancels. The phase ripple has its
own row in the whole IP (detector_phase).

## Drawing faults met

| Check | Cause | Fix |
|---|---|---|
| nmosi.b, nmosi.d | the generator's nBuLay covers only the deep n-well's box, not its ring | deep n-well painted under the ring, active 0.6 um inside it |
| pSD.i, pSD.j | a transistor drawn with gate contacts on one side only gets a pSD edge too close to its gate | both gate contacts on every device |
| M1.b | the bleed chain as one four-finger device with separate gates leaves the 0.13 um gates' pads 0.08 um apart | four single-finger devices sharing guard rings |
| M2.d | an unused gate pad of a small device holds 0.058 um² of Metal2 | Metal2 added to each unused pad, grown away from the device |
| M2.b | Metal2 bars joining gate pads passed 0.1 um from the strips' ends | Metal1 bars at the pads' own height |
| NW.b | two inverters' n-wells 0.35 um apart | the reset inverters moved out by 0.5 um |
| V2.c1, M3.d | single cuts at a wire's end with 0.005 um of enclosure, and a stacked cut's Metal3 under the minimum area | cuts at wire ends drawn with both metals 0.05 um round them |
| lvs | the tank label sat on CC's plate, which the generator draws in a cell of its own | a Metal5 patch in the top cell under the label |
