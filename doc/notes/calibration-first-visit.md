# Calibration: the first visit of each hold cap reads high

Fixed: both hold-cap resets now fall one clock before the first visit (see Fix).

## What we saw

In the whole CI run after the bank was recentred (fixed MIM 0.94 pF), calibration@tt ended on
code 6, 35.0 MHz from 2.44 GHz, although code 8 lies 7 MHz from it. The mismatch run at tt
(calibration_mismatch, 4 samples) ended 34.7 to 35.3 MHz off. Both are inside the 60 MHz limit.
The model, from the same corner's block runs, ends at most 16.1 MHz off over all 16 start codes.

The strobe log and the saved waveforms of calibration@tt (extracted core, read for every visit)
show:

| Visit | Code | Tank amplitude at RFOUT | Held value | Held value less 0.52 x amplitude (slope near 0.3 V) |
|---|---|---|---|---|
| cap A, first | 0 | 236 mV | 856 mV | 733 mV |
| cap B, first | 4 | 295 mV | 885 mV | 732 mV |
| cap A, second | 8 | 312 mV | 865 mV | 703 mV |
| cap B, second | 12 | 272 mV | 840 mV | 698 mV |
| cap A, third | 0 | 239 mV | 819 mV | 694 mV |
| cap B, third | 4 | 296 mV | 862 mV | 708 mV |

The first visit of each cap reads 23 to 37 mV above a later visit of the same code at the same
amplitude (code 0: 856 against 819 mV; code 4: 885 against 862 mV). The
coarse walk's second comparison sets code 8 (cap A, second visit) against code 4 (cap B, first
visit): code 8's tank is 17 mV larger, but it held 20 mV less, so the walk kept code 4. The sweep
reaches at most two codes above its centre, and the search ended on code 6.

## Cause

The source bleed pulls src down only while both caps are isolated and neither is reset (note
"Calibration: held values that remember the previous code"). During the reset phase both caps
are reset, and cap B stays reset until its first track. Neither first visit is therefore
preceded by a bleed: src starts cap A's first track at its full peak after microseconds without
a bleed, and cap B's after 15 ns without one. Every later visit follows a 10 ns bleed.

The bias is present with the 1.0 pF fixed MIM too. There 2.44 GHz lay near code 5, and the
comparisons that mix a first and a later visit (code 4 against code 8 from start code 0) favoured
the right code anyway. detector_visits judges visits after the first, and the model draws a
uniform visit spread with no first-visit term, so neither shows it.

## Fixes considered

- A first step that releases both caps for 10 ns before cap A's reset. It gives both first
  visits the steady bleed, but costs one clock (the worst search takes 40 of the 40 clocks) and
  releases a reset on a rising edge without a track, which the edge plan forbids.
- Bleeding whenever no cap tracks. The first visits then see the same bleed as the others, but
  src recharges only during the 5 ns track, and the held step, 1.56 mV at tt against a 1.5 mV
  floor, would shrink.
- A dummy first visit on each cap: two more steps, past the 40-clock limit.

## Fix

A fourth way needs no extra clock. The reset synchroniser of rtl/tune_fsm.sv already lets the
logic go one clock before its first step, and on that rising edge nothing else moves. Both resets
now fall there, together, with both caps isolated, and cap A is reset again on the next rising
edge for the usual half clock before its first track. The source bleed therefore runs for 10 ns
before the first visit of each cap, as before every later one: cap A's in the clock before its
first track, cap B's after cap A is isolated. Cap B is now reset at the half-clock edge before
its first track like every later visit. The worst search still takes 39 clocks in the RTL
testbench.

This is the one change of the edge plan: a reset may fall on a rising edge only there, both caps
at once, before any cap has tracked since reset. The RTL testbench checks exactly that and still
fails any other reset release on a rising edge, and no node moves twice on one edge.

`signoff sim signoff/enktune_lna.toml calibration --corner tt` with the change (extracted core,
detector and latch schematic), read from its saved waveforms 2 ns after each isolation with the
same amplitude correction as the table above:

| Visit | Code | Tank amplitude | Held value | Held value less 0.52 x amplitude |
|---|---|---|---|---|
| cap A, first | 0 | 236.5 mV | 813.7 mV | 690.8 mV |
| cap B, first | 4 | 294.9 mV | 860.0 mV | 706.7 mV |
| cap B, third | 4 | 296.7 mV | 854.3 mV | 700.0 mV |
| the 12 later visits | 5 to 15 | 232.7 to 314.2 mV | 815.2 to 874.3 mV | 694.2 to 710.9 mV |

The first visits now lie with the later ones (code 4: 5.7 mV apart at the same amplitude, against
23 mV before). The coarse walk climbs 0, 4, 8, 12, 15, the sweep runs around code 8, and the
search ends on code 7, 16.09 MHz from 2.44 GHz, in 33 clocks; the four mismatch samples of the
same run end 15.73 to 16.56 MHz off. The model gives 16.1 MHz at worst at tt.
