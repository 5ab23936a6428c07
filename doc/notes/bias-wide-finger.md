# bias_gen: wide single-finger pMOS gave a third of its current

While the detector branch was sized (a SPICE draft of bias_gen at tt, operating point), a mirror pMOS drawn as w=32u l=2u ng=1 carried 3.1 uA where the 1:10 ratio to the replica mirror asked for 10 uA. The same device with ng=2 carried 11.8 uA, and with ng=4 12.2 uA, at the same bias.

The sg13_lv_pmos model does not scale with a 32 um finger the way it does with narrow ones. We keep every finger at 10 um or less in bias_gen (the mirrors use 10 um fingers and the replica 2 um ones), and a ratio between mirrors is set by the number of equal fingers.
