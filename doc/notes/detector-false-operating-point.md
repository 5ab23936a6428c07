# Peak detector: false operating point with isolbox wells

The follower MF and the replicas MR and MR2 sit in isolated p-wells tied to their sources, so their gain has no body effect. With the kit's isolbox instance on each well, ngspice's first operating point landed on a false solution: ref, src and the hold nodes near -1 V and 2.6 mA drawn from vdd (operating-point run of the draft peak_detector at tt, detector enabled, switches open). Going straight to gmin stepping or a nodeset found the right point, so the netlist has two solutions and plain Newton picks the wrong one.

We left the isolbox instances out and tied each device's bulk to its source. The capacitance of each well to its n-well ring (90 fF for a 12 um well, from an AC run of isolbox at 0.6 V) is kept as a cap_cpara to vdd on src, ref and rlev. With that, the operating point is right at tt with the switches open or closed.

A layout of this block must draw the three wells with their isolation, and its extracted netlist will bring the isolbox diodes back. That netlist needs the same operating-point check.
