# Calibration: the search stops one code past the peak at tt

The calibration run at tt (schematic, start code 0) ends at code 9, whose gain peak lies at
2.391 GHz, 49 MHz from 2.44 GHz. That meets the 60 MHz limit, but code 8 (2.411 GHz) and code 7
(2.440 GHz) are closer. The strobe log shows why. The search compared code 9 against code 8 twice
and read code 9 higher by 0.8 mV and 1.3 mV, although the tank amplitude at code 9 is 3.7% lower
(271 mV against 281 mV at RFOUT).

We took each held value as its mean over whole tone periods, referred to VSS, just after
isolation. Code 8 on hold cap A then read 874.4, 871.2 and 877.1 mV in three visits, with the
same tank amplitude to 0.2%. So a held value spreads by about ±3 mV from one visit to the next.
Near the peak, one code moves the held value by only 2 to 5 mV, because the held swing is only
about 140 mV. This spread, and the 1 to 2 mV that an older cap loses through the latch
strobe, is enough to let the search take a code past the peak.

Status: open. The spread is not yet tied to one cause. The candidates are the state of the
follower's source node when tracking starts (the 200 fF hold cap shares charge with its 1 pF),
the tone phase at isolation, and the 82% settling in the 5 ns window. The remedies are the ones
that second review case S1 asks for: a larger held swing, a longer or better-settled tracking
window, or the chopped comparison. The case is listed in signoff/pending.
