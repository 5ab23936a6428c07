# Peak detector: reset charge moved the follower bias

In the first cut the hold caps were reset to the replica's own source (ref). Each reset dumped the cap's charge into ref, which lifted vgate through MR and, through the gate resistor, the follower gate. In a detector transient at tt with a constant 0.3 V tone the held values climbed from 0.53 V to 0.61 V over seven steps instead of repeating, and RF leaking back through the gate resistor rippled ref by about 15 mV peak to peak.

We gave the reset level its own branch (MR2 and MD2, with 1 pF on rlev) that shares only the gate voltage with the replica, and put 490 fF on vgate. The held values now repeat to within 0.2 mV from the second step on.
