# Peak detector: tank loading above 15 fF

With a 20/0.25 um follower the detector loaded the tank with 26 fF at 2.44 GHz (AC run of the peak_detector netlist at tt, detector enabled), against the limit of 15 fF. CS holds src at RF (65 ohm against the follower's 8 kohm), so the follower's gate capacitance is not bootstrapped and appears in full behind CC.

We shrank the follower to 5/0.25 um and its replicas to 10/0.25 um, which gives 13 fF at tt, ss_cold and ff_cold including 2 fF of wire, and 0.5 fF less with det_en low. A 4/0.13 um follower gave 9 fF, but its replica level fell to 0.58 V at ss_cold, the held swing at 0.05 V dropped to 2 mV, and detector_latch at ss_cold stopped with "timestep too small" at its operating point.
