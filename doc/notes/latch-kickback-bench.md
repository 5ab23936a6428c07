# StrongARM: kickback read through the bench's source resistors

The first latch bench fed each 200 fF input cap through 100 kohm. During evaluation the input pair draws its channel charge and both inputs dip by 150 to 210 mV, and through 100 kohm the sources put back part of that charge. After the strobe the caps ended 18 to 21 mV above their start (latch transient at tt), which looked like kickback but was mostly the bench.

A hold cap is isolated during the strobe, so the comparator_offset bench feeds its caps through 1 Gohm. At 10 Mohm the sources topped up the caps after each strobe, which read as 0.54 mV of kickback at tt once the input pair was widened; at 1 Gohm the same latch reads 0.005 mV a strobe in a scratch run at tt. The tail resistor RT keeps a few uA in the pair while clk is low, so the tail and the gate charge return to the same state before each strobe. With it the held input moves by 0.38 mV at tt from before one strobe to the next. We did not run the latch without RT on the final bench, so its share of that result is not separated.
