# bias_gen: slow start on the fast ramp

In the first start-up circuit the pull-down MSN had its gate on vn. The bias_startup deck run on a SPICE draft of bias_gen at tt printed settle_us = 0.86 for the 100 ns ramp. That is inside the 2 us limit, but well above the 0.5 us target.

The start-up node only reached 0.49 V. MST's own injection lifts vn, which turns MSN on and throttles MST while vp is still near VDD. The cascode MC2 has vbias on its gate, so branch 2 stays shut until MP3 has charged vbias. Until then, MST alone pulls vp down against the gates of the three mirror pMOS (960 um2 of gate), with a Vgs of only about 0.25 V.

MSN now takes its gate from vbias, so the start-up node stays at VDD until the replica is running. The draft then settled in 0.20 us at tt. With the RISO/CISO filter that was added later on the detector mirror (bias_gen: det_en switching kicked vbias), circuits/bias_gen.sch settles in 0.44 us at tt and 0.67 us at ss_cold.
