# bias_gen: bias current followed the supply

The plain beta multiplier of the first draft (a SPICE draft of bias_gen, before circuits/bias_gen.sch, swept in DC at tt) let its current follow VDD. With minimum-length nMOS the replica current rose nearly 10% from 1.1 to 1.2 V, and with 1 um devices everywhere it still rose 9% from 1.05 to 1.2 V. The 100 us ramp of the bias_startup bench takes 10 us to go from 90% to 100% of VDD, so a bias that moves more than 5% over that span can't meet the 2 us start-up limit on that ramp.

We traced it at the operating point:

- MN2's drain sits on vp, which follows VDD, while MN1's drain is held at vn by its diode. At L = 1 um near weak inversion, MN2's current rose 14% at constant Vgs from 1.05 to 1.35 V, and the loop passes that change straight to the output.
- Longer devices alone (up to 5 um) did not help enough.
- A first cascode left MN2 in triode (Vds of 0.1 V), so its current still followed the cascode's small drift.

The fix is MC2, a wide cascode on MN2 whose gate is vbias, which holds MN2's drain near 0.33 V in saturation, together with 2 um pMOS mirrors. The replica current now moves 1.7% from 90% to 100% of VDD at tt and 2.5% at ss_cold. On the 100 us ramp it is within 5% before the supply reaches 90% at every corner, so the bench prints 0 for that ramp.

M1's own drain current still moves about 4% over the same span through its channel-length modulation. For this reason the bench judges the replica current, as the start-up row allows.
