# StrongARM: offset sigma above the limit

The comparator_offset row misses the specification's limit of 3 mV at tt. Over 30 samples the sigma was 3.18 mV with the inputs at 0.72 V and 4.24 mV at 0.83 V, the middle of the typical held range.

The input pair is 20/0.5 um, which alone gives 1.7 mV of threshold sigma, so most of the offset comes from the cross-coupled pairs (4/0.5 um) and the precharge devices, and it grows with the common mode because the pair's gain over them falls. A larger pair raises the kickback, which is already 0.58 mV at ff_cold in this bench. The next step is a longer, wider cross-coupled pair with the input pair at 40/0.5 um, checked against kickback in detector_latch.
