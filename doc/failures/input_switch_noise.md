# Input chopper noise at the new input level

With the inputs at 0.65 V, the input chopper's nfet_01v8 switches had about 0.1 V of overdrive at slow and 1.5 V, and their thermal noise alone was 50 nV/rtHz at 500 kHz out of a 59.9 nV/rtHz total. The switches and their dummies are now nfet_01v8_lvt at the same sizes, and the total is 50.1 nV/rtHz at slow.

The figures come from `signoff sim` runs of the noise bench and a noise breakdown deck on the schematic while designing, on 2026-12-24, whose folders were not kept.
