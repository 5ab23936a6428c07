# StrongARM: resized for offset

The offset was dominated by the cross-coupled nMOS pair M3/M4, not by the input pair. We measured how much of each pair's threshold offset reaches the input by putting a 10 mV source in series with one gate and bisecting the comparator_offset deck without mismatch (tt, inputs at 0.83 V, scratch copies of the strongarm schematic). On the first cut 0.84 of M3's offset reached the input, and 0.02 of M5's. With the kit's 3.9 mV um per lv nMOS device, the 4/0.5 um pair alone gave 3.3 mV at the input.

The share of M3/M4 depends on the gain of the input pair before they turn on, which falls as the pair's overdrive rises. That is why the offset grew with the common mode.

| Input pair | M3/M4 | Tail switch | Share of M3/M4 at the input | Estimated sigma |
|---|---|---|---|---|
| 20/0.5 um | 4/0.5 um | 4/0.13 um | 0.84 | 3.7 mV |
| 40/0.5 um | 4/0.5 um | 4/0.13 um | 0.70 | 3.0 mV |
| 40/0.5 um | 8/1 um | 2/0.13 um | 0.69 | 1.8 mV |
| 40/0.5 um | 16/0.5 um | 2/0.13 um | 0.57 | 1.7 mV |

The estimate combines the threshold sigma of the input pair and of M3/M4, the latter scaled by its share. The last row was built here; the note on the offset at fast, hot and 1.08 V later widened M3/M4 to 48/0.5 um and narrowed M0 to 1/0.13 um.

A longer M3/M4 raised their share, so we bought the area with width. The smaller tail switch M0 (2/0.13 um) limits the pair current and raises the pair's gm/I. The pMOS pair M5/M6 stays at 4/0.5 um, because it conducts only after M3/M4 have split. Its share is 0.05 after the resize, which adds about 0.1 mV.

## Result

The estimates leave out beta and length mismatch. The 30-sample runs of comparator_offset (`signoff sim signoff/enktune_lna.toml comparator_offset --corner CORNER`) give:

| Corner | Offset sigma | Range over 30 samples |
|---|---|---|
| tt | 1.80 mV | -4.10 to 3.16 mV |
| ss_cold | 1.49 mV | -3.09 to 2.54 mV |
| ff_cold | 1.63 mV | -3.87 to 3.16 mV |

detector_latch without mismatch still decides every step correctly at tt, ss_cold and ff_cold, with kickback_mv of 0.006, 0.007 and 0.014 mV. In a scratch deck (inputs through 1 kohm, q cleared by an earlier strobe) a 1 mV input reaches q 1.8 ns after the strobe edge at ss_cold, well inside the 5 ns strobe. In the same deck, with clk low and both inputs at VDD, the supply current is 9.3 uA at tt (9.1 uA before), set by RT. It includes the clock and load buffers.

## Kickback in comparator_offset

The kickback_mv that comparator_offset prints rose at tt from 0.46 mV (first cut, no mismatch) to between 0.57 and 0.60 mV over the 30 samples. Without mismatch it reads 0.48 mV at ss_cold and 0.69 mV at ff_cold. It is set by the bench, not the latch. Each strobe pulls the inputs down, and during that dip the 10 Mohm source refills the 200 fF cap, so the held input climbs by the same 0.54 mV on every strobe at tt. With 1 Gohm sources the climb falls to 0.005 mV per strobe at tt and 0.003 mV at ff_cold (scratch copy of the deck, four strobes 20 ns apart). The wider pair draws more gate charge, which is the likely reason the bench figure grew. The comparator_offset deck needs sources of at least 1 Gohm before its kickback_mv can be read as the latch's.
