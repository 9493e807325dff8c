# Latch input pair at the new input level

With vdr at 0.6 V the latch's pfet_01v8 input pair had under 0.9 V of source-gate voltage at slow and 1.5 V, against a threshold near 1.0 V, and the latch took 244 ns to resolve against its 100 ns row. The pair is now pfet_01v8_lvt. At W 32 L 1 its offset sigma was 3.27 mV over 30 samples against the 3 mV row, so it is W 48 L 1.5, which gives 2.28 mV and resolves in 22 ns at slow and 1.4 V.

The figures come from `signoff sim` runs of the latch and latch_offset benches on the schematic on 2026-12-24, whose folders were not kept.
