# StrongARM: offset that remembered the last decision

The first latch fed its outputs straight into a NAND SR latch. The NAND inputs load outm and outp differently depending on the state held, so the latch favoured its last decision. With no mismatch the comparator_offset bench found 7.3 mV of offset at tt (strongarm draft with a 20/0.5 um input pair).

We placed a minimum inverter on each StrongARM output and changed the SR latch to a NOR pair, with a dummy inverter on qb to match the output buffer on qa. Each output now sees the same load whatever the state, and the same bench finds 0.04 mV.
