# Latch offset and decisions at 1.8 V and above

The sign-off run of 2026-12-24 on the schematic, before this fix, found the latch wrong at typical and fast. Its offset sigma over 30 samples was 4.11 mV at typical against the 3 mV row, and 6.64 mV at fast, against 2.28 mV at slow. With no mismatch, the -2 mV decision of the latch bench came out high at typical and fast, so latch_resolve read the 2 us to the next decision.

Two causes were found. The first is in the circuit. The output reset switches were of minimum size, and their mismatch set the offset once the supply and temperature rose. Larger regenerative pairs made the offset worse (5.6 mV at typical), and larger mid-node reset switches moved it little (3.3 mV). With the output reset switches at W 2 L 1 the offset sigma is 2.23 mV at typical and 2.70 mV at fast, in ngspice runs of the latch_offset decks with the latch's input filters.

The second is in the benches. Since the latch input filters went into the top cell, the latch benches still drove the latch straight from 10 kOhm and 10 pF on out and 40 kOhm and 11 pF on vdr. The kick of each evaluation then decayed four times more slowly on vdr than on out, and vdr still sat 2.2 mV low when the next evaluation began at typical. Both latch benches now drive the latch through the filters of the top cell. The first design review had found the kick on vdr at 0.1 to 0.2 mV and no fault, at the lower supply and with the first input pair. The latch bench holds each input level for 12 us, so that the filters settle, and checks the last two decisions of each level. It measures the resolve time after pd has cleared dec, on the latch for +2 mV and on a second copy with its inputs swapped for -2 mV. A first version let both copies share the networks on out and vdr, so that their kicks added there, and it gave four wrong decisions at fast. Each copy now has networks of its own.

The shorter input pair that would cut the latch's supply charge was tried as well. At W 16 L 1 the offset sigma rose to 4.30 mV at typical, so the pair stays at W 48 L 1.5, and clock_latch_current stays open at fast.

All figures here are on the schematic of tw_latch. The figures before the fix come from that sign-off run and from ngspice runs of its latch and latch_offset decks with edited netlists, in build/scratch, which are not kept. The figures after it come from `signoff sim signoff/teawake.toml latch_offset --corner typical` and `latch --corner fast` on the schematic on 2026-12-24, and from the sign-off run of the README.

The latch bench now checks only the last two decisions of each level, where the filters have settled, and no longer the decision right after a step. The filters in the top cell pass nothing faster than the amplifier's own 40 to 70 kHz, so that decision has no counterpart in the macro.
