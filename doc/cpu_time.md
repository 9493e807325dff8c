# CPU time of the benches

Each ngspice run is single-threaded, so the time from a run's deck being written to its log being closed is its CPU time to within the wait for a free core. The figures below come from the run folders of `signoff run signoff/teawake.toml -j 8` on the schematic, on 2026-12-23, and include the kit's model loading (about 12 s a run where the deck loads the full kit).

| Bench | Runs | Per run | In all | Plan per run |
| --- | --- | --- | --- | --- |
| detect | 6 | 204 s | 20.4 min | 5 min |
| threshold | 30 | 153 s | 76.4 min | 3 min |
| wakeup | 3 | 181 s | 9.1 min | 3 min |
| supply | 1 | 45 s | 0.7 min | 1 min |
| detector | 3 | 15 s | 0.7 min | 1 min |
| field | 1 | about 10 s | 0.2 min | |
| offset | 90 | 2.3 s | 3.5 min | 20 s |
| law | 3 | 8.8 s | 0.4 min | 3 min |
| noise | 3 | 0.5 s | 0.0 min | 20 s |
| loop | 3 | 1.2 s | 0.1 min | 20 s |
| startup | 3 | 2.1 s | 0.1 min | 20 s |
| latch | 3 | 31 s | 1.5 min | |
| latch_offset | 30 | 7.7 s | 3.9 min | |
| clkgen | 6 | 70 s | 7.0 min | |
| qualifier_cosim | 3 | 0.6 s | 0.0 min | |
| total | | | 124 min | |

The whole sign-off run took 15.7 minutes of wall time on 8 cores. The threshold bench's 30 samples at the slow corner are most of it, and they were shortened from a 362 us ramp to a 190 us ramp before this run.

## Time step of the chain decks

The chain decks run with a 5 ns largest step, which is 15 points per carrier cycle. The threshold bench at typical with no mismatch gives 6.57 mV at that step and 6.52 mV with a 2 ns largest step (`signoff sim` of each on 2026-12-23, schematic), so the step moves the threshold by about 0.05 mV and costs 2.5 times less than the finer one. The step does detune the antenna tank, which the tank gain in benches/antenna.spice allows for.

## CI

`.ci/run` on a clean clone, with an empty HOME, took 921 s of wall time on 8 cores on 2026-12-24, of which `signoff run` took 919 s. It ended in SIGNOFF OPEN with exit status 0, and its figures equal those of the run above, with the field bench's two rows added.
