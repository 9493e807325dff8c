# CPU time of the benches

Each ngspice run is single-threaded, so the time from a run's deck being written to its log being closed is its CPU time to within the wait for a free core. With eight runs at once each run takes longer than it would alone. The figures below come from the run folders of `signoff run signoff/teawake.toml -j 8` on 2026-12-24, the last whole run before CI, with the extracted tw_ota and every other block on its schematic. The threshold row comes from `signoff sim signoff/teawake.toml threshold --corner slow --samples 30 -j 7` on the sign-off deck, the same day, because that run's threshold deck had a steeper ramp.

| Bench | Runs | Per run | In all | Plan per run |
| --- | --- | --- | --- | --- |
| detect | 6 | 299 s | 29.9 min | 5 min |
| threshold | 30 | 115 s | 57.4 min | 3 min |
| wakeup | 3 | 254 s | 12.7 min | 3 min |
| supply | 1 | 43 s | 0.7 min | 1 min |
| detector | 3 | 48 s | 2.4 min | 1 min |
| field | 1 | 9 s | 0.1 min | |
| offset | 93 | 21 s | 31.9 min | 20 s |
| law | 3 | 49 s | 2.4 min | 3 min |
| noise | 3 | 1.2 s | 0.1 min | 20 s |
| loop | 8 | 2.6 s | 0.3 min | 20 s |
| startup | 3 | 3.8 s | 0.2 min | 20 s |
| latch | 3 | 224 s | 11.2 min | |
| latch_offset | 30 | 6.3 s | 3.2 min | |
| clkgen | 6 | 60 s | 6.0 min | |
| qualifier_cosim | 3 | 0.6 s | 0.0 min | |
| total | | | 158 min | |

The offset bench holds 93 runs because its rows take 30 samples at each of three corners beside the three runs without mismatch, and the loop bench adds 5 samples at fast for stability_mismatch. The latch bench holds two copies of the latch on 88 us, so that each input level settles behind the latch's input filters.

## Time step of the chain decks

The chain decks run with a 5 ns largest step, which is 15 points per carrier cycle. The threshold bench at typical with no mismatch gives 6.57 mV at that step and 6.52 mV with a 2 ns largest step (`signoff sim` of each on 2026-12-23, schematic), so the step moves the threshold by about 0.05 mV and costs 2.5 times less than the finer one. The step does detune the antenna tank, which the tank gain in benches/antenna.spice allows for.

## CI

`.ci/run` on a clean clone of 8d7bce2, with an empty HOME, took 1911 s of wall time on 8 cores on 2026-12-24, over the 30 minutes that CI aims at. For its first ten minutes seven other ngspice runs of the project shared the eight cores, and the clean-clone run before it, without that load, took 1256 s. It ended in SIGNOFF OPEN with exit status 0, and its figures are those of the README's results table.
