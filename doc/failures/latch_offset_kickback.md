# Latch offset and kickback

The first StrongARM had an offset sigma of 3.95 mV against its 3 mV target, with both the input pair and the regenerative pairs contributing. The input pair is now W=32 L=1 in four fingers, the regenerative PMOS pair W=4 L=0.5 and the NMOS pair W=2 L=0.5, which gives 2.38 mV at typical over 30 samples and raises the latch's current from 79 to 178 nA.

With 5 pF on vdr against 10 pF on out, the common-mode kick of each evaluation became a systematic offset of 0.9 to 2.3 mV. The latch benches now carry the 11 pF that tw_det has on vdr, which leaves 0.23 mV. The capacitances on out and vdr must stay close to each other for this reason.

At the fast corner a 2 ns time step gave one wrong decision at 2 mV and a 2 us resolve time, because the trip point came out non-monotonic between 0.8 and 2.9 mV. This was the integrator and not the circuit. The latch bench runs at 0.1 ns, where the trip point is monotonic.

The figures before the fix come from `signoff sim` runs of the latch and latch_offset bench on the schematic while designing, on 2026-12-23, whose folders were not kept. The figures after it come from the CI sign-off run of 2026-12-24 on the schematic (`.ci/run` on a clean clone). The 0.23 mV offset with no mismatch is from a `signoff sim` run of latch_offset at typical with no samples.
