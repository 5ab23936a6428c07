# Search: latch offset against neighbouring codes

The first search compared each code with the one before it, first in strides of four and then
of one. Near the peak, neighbouring codes differ by less than a 4 sigma latch offset (8 mV for a
2 mV sigma): with a held step of 1.5 mV for 1% of tank amplitude, a loaded Q of 8 and 1.1% a
code, no pair of neighbouring codes differs by more than about 7.5 mV anywhere on the resonance.
The fine walk then stopped wherever the offset first outweighed the difference, and the search
testbench ended up to 3.7 codes off at 8 mV.

## Two attempts that were not kept

- A fine walk up and a walk down with the final code midway between their stops. Each walk stops
  where the held difference first falls below the offset, and the two stops are symmetric about
  the peak, so the offset cancels. It needs differences larger than the offset somewhere near the
  peak, which neighbouring codes never give. Worst error at 8 mV: 80 MHz.
- A sweep of neighbouring codes across the coarse top, the final code being the sweep's first
  code plus the number of rising pairs. The hold caps alternate between the latch inputs, so
  pairs within the offset read rising and falling in turn and the count should land on the peak.
  With every pair within the offset, the count only returned the coarse top. Worst error: 80 MHz.

## What is kept

After the coarse walk, the sweep measures codes 4 and 3 apart in turn (centre - 4, centre,
centre - 3, centre + 1, ... , 9 codes). Each comparison tells on which side of its pair's
midpoint the peak lies, and the midpoints step by half a code from centre - 2 to centre + 1.5.
A pair 4 codes apart changes by about 12 mV for each code the peak moves off its midpoint (at
a held step of 1.5 mV), so the offset only blurs half a code on either side. The final code is
taken between the last midpoint judged below the peak and the first judged above it. Near the
ends of the bank the codes are clipped and the midpoints are taken from the codes measured.

The offset's sign relative to "peak above the midpoint" is the same for every pair of the sweep
(the direction alternates with the hold cap), so the offset still shifts the result by up to
half a code. The search takes at most 39 clocks from any start code.

Run `search_offset` (every corner, schematic) feeds the testbench with the held step and spread
of its own detector runs, at +8 and -8 mV. Its worst errors over all 16 start codes and peak
positions across the bank are 48 to 56 MHz in the whole run of 2026-12-24; the worst cases are peaks two codes from either end
of the bank, where the clipped pairs are short.
