# Detector and latch bench: judged strobes inside start-up

The first detector_latch bench judged the strobes at 65 to 125 ns. At ss_cold the detector was still settling from start-up when cap B first tracked (35 to 40 ns), so B held 4 mV less than A although its tone was the larger one. The strobe at 65 ns then compared the two caps in the order opposite to the one the bench reported as "old larger", while the decision itself was right.

The bench now judges the strobes at 85 to 145 ns and prints each held difference signed, larger tone minus smaller, so a reversed order shows as a negative difference.
