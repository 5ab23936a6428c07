# Top level: buffered nets shorted to their pins by case

The lna_ac run at ff_cold showed codes 0, 4, 8 and 12 with the same gain peak (2.421 GHz) and
code 15 at 2.623 GHz, as if bits 2 and 3 did nothing. At tt the same run looked right.

Cause: in circuits/enktune_lna.spice each kit buffer drove a net named like its input pin in
lower case (the buffer from CODE3 drove code3). ngspice ignores case, so every buffer had its
output tied to its own input, and the bench's 1 kohm pin resistors fought the buffers. The
result at each corner depended on which side won.

Fix: every buffered net inside the top carries a suffix (code3_core, det_en_core, clk_core and
so on), and a comment in the file says why. After the fix the ff_cold run steps through 2.704
to 2.369 GHz in order, and tt is unchanged to 0.01 dB (lna_ac, schematic, tt and ff_cold).
