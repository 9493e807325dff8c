# CPU time of the benches

Each ngspice run is single-threaded, so the time from a run's deck being written to its log being closed is its CPU time to within the wait for a free core. With eight runs at once each run takes longer than it would alone. The figures below come from the run folders of `signoff run signoff/teawake.toml -j 8` in `.ci/run` on a clean clone of f0fead9 on 2026-12-24, with the extracted tw_ota and every other block on its schematic. The model, qualifier and flow rows are commands, timed from their first file to their last, and the model's time holds its 18 ngspice runs.

| Bench | Runs | Per run | In all | Plan per run |
| --- | --- | --- | --- | --- |
| detect | 6 | 317 s | 31.7 min | 5 min |
| threshold | 30 | 129 s | 64.7 min | 3 min |
| wakeup | 3 | 283 s | 14.2 min | 3 min |
| supply | 1 | 48 s | 0.8 min | 1 min |
| powerup | 3 | 168 s | 8.4 min | 3 min |
| detector | 3 | 62 s | 3.1 min | 1 min |
| field | 1 | 11 s | 0.2 min | |
| offset | 93 | 25 s | 38.3 min | 20 s |
| law | 3 | 59 s | 2.9 min | 3 min |
| noise | 3 | 1.4 s | 0.1 min | 20 s |
| loop | 8 | 3.3 s | 0.4 min | 20 s |
| startup | 33 | 4.7 s | 2.6 min | 20 s |
| latch | 3 | 293 s | 14.7 min | |
| latch_offset | 30 | 8.7 s | 4.3 min | |
| clkgen | 6 | 74 s | 7.4 min | |
| qualifier_cosim | 3 | 0.6 s | 0.0 min | |
| model | 3 | 222 s | 11.1 min | |
| qualifier | 1 | 1 s | 0.0 min | |
| flow | 1 | 71 s | 1.2 min | |
| total | | | 198 min | |

The offset bench holds 93 runs because its rows take 30 samples at each of three corners beside the three runs without mismatch, and the loop bench adds 5 samples at fast for stability_mismatch. The startup bench adds 30 samples at slow for startup_pd_mismatch. The latch bench holds two copies of the latch on 88 us, so that each input level settles behind the latch's input filters.

## Time step of the chain decks

The chain decks run with a 5 ns largest step, which is 15 points per carrier cycle. The threshold bench at typical with no mismatch gives 6.57 mV at that step and 6.52 mV with a 2 ns largest step (`signoff sim` of each on 2026-12-23, schematic), so the step moves the threshold by about 0.05 mV and costs 2.5 times less than the finer one. The step does detune the antenna tank, which the tank gain in benches/antenna.spice allows for.

The powerup bench carries no field, so it runs with a 20 ns largest step. With 5 ns it gives the same figures at all three corners: no wake, no above-threshold decision among 72, 74 and 75 counted decisions, and reset falling at 20.44, 16.85 and 14.71 us at slow, typical and fast with either step. The 20 ns runs took 181, 158 and 164 s against 191, 215 and 186 s with 5 ns, each beside other ngspice runs on 2026-12-25 (`signoff sim` of the bench at each corner), so the per-run figure in the table is the mean of the 20 ns runs and not from the clean-clone run.

## CI

`.ci/run` on a clean clone of f0fead9, with an empty HOME, ran from 22:54:53 to 23:23 on 2026-12-24, about 28 minutes on 8 cores. It ended in SIGNOFF FAIL because the planted replica fault's patch no longer applied to the regenerated detector sheet, and c7a10b9 mends that patch. The clean-clone run of c7a10b9 that followed took 1737 s of wall time, under the 30 minutes that CI aims at, and ended in SIGNOFF OPEN with exit status 0. Its figures equal those of the run before.
