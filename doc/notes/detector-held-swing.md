# Peak detector: held swing below the aim

The held swing for a 0.3 V tank tone is 139 to 156 mV over tt, ss_cold and ff_cold, short of the 200 to 250 mV aimed for and of the 250 mV the calibration error budget assumes.

The first cut, with the follower's bulk at vss, held only 120 mV (detector transient at tt). The body effect gives the follower a gain of about 0.8, and the crest current costs another 70 to 100 mV of gate voltage. We moved the follower and its replicas into isolated wells, raised the coupling cap to 200 fF (94% of the tank swing reaches the gate) and gave src 1 pF, which brought the swing to 150 to 170 mV over the corners with a 20/0.25 um follower. A wider follower and other follower currents were tried at tt and changed the swing by under 10 mV. The follower was then cut to 5/0.25 um to keep the tank loading under 15 fF, which cost about 10 mV.

The rest of the loss is the crest current of a follower that recharges 1 pF at the peaks, and the droop of src when a hold cap is connected, which limits the settled fraction to 0.82 to 0.85 in 5 ns (detector_phase). The swing was not raised further. The search now compares codes 4 and 3 apart near the peak, which differ by several times the latch offset at this swing, and its error at a 4σ offset is judged on each corner's own held step and spread (row search_offset_4sigma, see the note on the search's offset budget).

The source bleed added since (note on held values that remember the previous code) lowers the swing at 0.3 V to 120 to 155 mV over the corners (detector_phase, every corner, schematic).
