# StrongARM: offset sigma above the limit

The first cut of the latch missed the comparator_offset row's limit of 3 mV at tt. Over 30 samples the sigma was 3.18 mV with the inputs at 0.72 V and 4.24 mV at 0.83 V, the middle of the typical held range.

The input pair is 20/0.5 um, which alone gives 1.7 mV of threshold sigma. Most of the rest comes from the cross-coupled nMOS pair (4/0.5 um), and it grows with the common mode because the pair's gain over it falls.

After that resize the latch had a 40/0.5 um input pair, a 16/0.5 um cross-coupled nMOS pair and a 2 um tail switch. Over 30 samples at 0.83 V the sigma is 1.80 mV at tt, 1.49 mV at ss_cold and 1.63 mV at ff_cold. The sizing and the kickback reading of this bench are in the note on the resized latch; the note on the offset at fast, hot and 1.08 V resized M3/M4 and the tail switch again.
