# Gate feed: the reset bypass rectified the tone

The first whole-circuit run at tt (calibration, schematic, start code 0) printed an M1 gate
drift of 5.5 mV over the search, against a budget of 1 mV. The gate's mean, taken over whole
tone periods, rose 8 mV above vbias in the 50 ns between the tone's start and reset release,
then fell back through Rb and the board DC block (10 kohm and 10 pF, 100 ns) during the search.

Cause: the bypass across Rb was a lone 4 um nMOS. With its source at the 0.6 V gate level and
its gate at VDD it has only about 0.2 V of overdrive, so the 60 mV tone at the gate sees a
strongly nonlinear conductance, and the Vds² term of the triode current pumps a DC offset onto
the gate while reset is held. A 40 um nMOS cut the offset to 1.7 mV only by loading the tone.

Fix: the bypass is a transmission gate (8 um nMOS, 16 um pMOS, with a minimum inverter for the
pMOS gate), whose two halves rectify with opposite signs. In a 140 ns run of the search deck at
tt the gate then sits 0.06 mV from vbias during reset and 0.7 mV at release, from the switches'
charge at turn-off. The switches' capacitance costs 0.35 dB of gain at tt (lna_ac, schematic).

The transmission gate held at tt only. In the first whole signoff run the drift was 1.75 mV
at ss_hot, 1.08 mV at ff_cold and 4.24 mV at ss_cold, where the gate sat 7.4 mV below vbias at
release. At ss_cold the nMOS half has only 0.42 V of gate drive (VDD 1.08 V, vbias 0.656 V)
against a cold threshold and is off (2.5 Mohm against 1.5 kohm for the pMOS in a small AC run),
so the pMOS half conducts and rectifies alone.

Second fix: 5 kohm of rppd in series with the switches, on their vbias side. The switches then
carry the tone at both their ends and see almost no Vds, so nothing is rectified. With Rb in
parallel the gate and the board DC block still charge in about 40 ns during reset. A first try
put the resistor on the gate side: a search run at ss_cold from the same reset state (scratch
copy of the calibration deck, 360 ns) put the gate 0.01 mV from vbias at release and within
0.25 mV during the search, against 7.4 mV before, but lna_ac and lna_noise lost 0.2 dB of gain
and 0.15 dB of noise figure through the off switches. On the vbias side lna_ac and lna_noise read
as before (15.61 dB and 1.79 dB at their worst corners), and the whole calibration runs give a
drift of 0.18 to 0.92 mV over the four corners, worst at ss_cold.
