# Peak detector: switches starved at ss_cold

The first cut held its zero-signal level near 0.55 V. At ss_cold (1.08 V, -40 C) a 1 um transmission gate at 0.55 V measured 181 kohm, because each half had under 50 mV of overdrive. In the detector transient at ss_cold the reset left the hold caps 30 mV short of the reset level, and the zero-signal held value ended 40 mV below it, so small tones were lost in a dead band (2.5 mV of held swing for a 0.05 V tone).

We raised the level with a narrow long level diode (MD and MD2, 0.5/2 um) to 0.65 to 0.75 V over the corners, where the pMOS half conducts well, and widened the gates to 2 um nMOS and 4 um pMOS. The level cannot go higher because the follower gate sits about 0.3 V above it and MP1 needs headroom below VDD at ss_cold. With the final follower (5/0.25 um) detector_phase at ss_cold gives 6.9 mV of held swing at 0.05 V and a zero-signal level of 0.64 V, 7 mV below the reset level.
