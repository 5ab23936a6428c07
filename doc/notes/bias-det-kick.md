# bias_gen: det_en switching kicked vbias

With the detector mirror MP4 drawn at the density of the other mirrors (w=32u l=2u, 16 um fingers) and its gate on vp, the bias_startup deck run on a SPICE draft of bias_gen at tt printed det_kick_mv = 4.9, against a budget of 1 mV for M1's gate during the search.

When det_en falls, the power-down switch MPS opens and MP4's drain rises by about 0.5 V to VDD, so MP4 goes from saturation into deep triode. Its channel and overlap charge move onto vp, which moved 3.5 mV, and MP3 copies that onto vbias. The kick is the same size, in the other direction, when det_en rises.

We fixed it in two steps:

- MP4 is now w=10u l=0.5u, with 13 times less gate area. This gave 0.78 mV at tt but 0.93 mV at ff_cold, too close to the budget.
- MP4's gate is fed from vp through RISO (50 kohm rppd) with CISO (2 pF to VDD). The charge lands on CISO and leaks into vp over about 100 ns, which vp's own loop absorbs.

The bias_startup bench on circuits/bias_gen.sch now prints det_kick_mv of 0.20 at tt and 0.27 at ff_cold. MP4's shorter length makes the detector current track the corners less well, and it falls to about 5 uA at ss_cold.
