# CPU time of the benches

Each ngspice run is single-threaded, so the time from a run's deck being written to its log being closed is its CPU time to within the wait for a free core. With eight runs at once each run takes about 15 percent longer than it would alone.

## The offset bench on the drawn latch

The offset bench now loads the amplifier with the clocked drawn latch behind its filters, with tw_det as the source and tw_clkgen making the clocks, and it settles two steady states at reltol 1e-4. The clean-clone `.ci/run` of 646460e on 2026-12-25 took 18207 s of user time, 303 CPU-minutes, and 47.9 minutes of wall time on 8 cores. The run folders give these times, from each deck written to its log closed, with eight runs at once.

| Bench | Runs | Per run | In all | Run of ae18c23 |
| --- | --- | --- | --- | --- |
| offset | 93 | 65 s | 101.1 min | 20.2 min |
| threshold | 30 | 159 s | 79.7 min | 74.8 min |
| detect | 6 | 366 s | 36.6 min | 34.5 min |
| wakeup | 3 | 282 s | 14.1 min | 13.8 min |
| select_chain | 1 | 588 s | 9.8 min | 9.0 min |
| clkgen | 6 | 95 s | 9.5 min | 7.7 min |
| powerup | 3 | 181 s | 9.0 min | 8.5 min |
| every other deck bench | 118 | | 16.4 min | 16.3 min |

The model bench, a command, runs the offset deck once a corner as well. Of the 65 s of an offset run, the operating point and the gain sweep take about 10 s, and the rest is the 52 us transient, which is as short as the accuracy allows. With the first state averaged over 16 to 24 us and the second over 36 to 44 us, the residual at fast without mismatch read 135.0 uV against 142.4 uV from 20 to 28 us and 44 to 52 us, and 143.4 uV from 24 to 32 us and 52 to 60 us. The trials below ran on the deck before the repair of the latch, with the drawn latch extracted, at fast without mismatch.

| Trial on the offset deck | Transient CPU | Residual | Kept |
| --- | --- | --- | --- |
| reltol 1e-4, antenna's tank a short, 60 us | 43 s | 143.4 uV | yes, cut to 52 us |
| the antenna's tank in place, 60 us, run alone | 62 s | 142.6 uV | no |
| reltol 3e-4 | 34 s | 14.8 uV | no |
| trtol 20 | 35 s | 139.3 uV | no |
| trtol 40 | 32 s | 123.6 uV | no |
| 50 ns largest step in place of 20 ns, trtol 20 | 34 s | 142.3 uV | no |

The trials other than the one run alone ran three or four at a time, so their times compare only with each other.

## The cuts for a two-core CI

The figures below come from the run folders of `signoff run signoff/teawake.toml -j 8` in `.ci/run` on a clean clone of ae18c23 on 2026-12-25, with the extracted tw_ota and every other block on its schematic, on a machine with nothing else running. The model, qualifier and flow rows are commands, timed from their first file to their last, and the model's time holds its ngspice runs, four threshold decks among them at typical. The whole `.ci/run` took 12319 s of user time, 205 CPU-minutes, and 34.1 minutes of wall time. That is over the 180 CPU-minutes that a CI machine with two cores needs, and signoff/pending lists it. The clean-clone run of fde6868 just before it, with the same netlists and benches, took 223 CPU-minutes, so two runs of one tree differ by about 9 percent.

| Bench | Runs | Per run | In all | Before the cuts, clean-clone run of f0fead9 |
| --- | --- | --- | --- | --- |
| threshold | 30 | 150 s | 74.8 min | 64.7 min |
| detect | 6 | 345 s | 34.5 min | 31.7 min |
| offset | 93 | 13 s | 20.2 min | 38.3 min |
| model | 3 | 400 s | 20.0 min | 11.1 min |
| wakeup | 3 | 275 s | 13.8 min | 14.2 min |
| select_chain | 1 | 540 s | 9.0 min | new |
| powerup | 3 | 171 s | 8.5 min | new |
| clkgen | 6 | 77 s | 7.7 min | 7.4 min |
| startup | 33 | 6 s | 3.5 min | 2.6 min |
| detector | 3 | 68 s | 3.4 min | 3.1 min |
| law | 3 | 68 s | 3.4 min | 2.9 min |
| latch | 3 | 30 s | 1.5 min | 14.7 min |
| select_offset | 30 | 3 s | 1.4 min | new |
| flow | 1 | 77 s | 1.3 min | 1.2 min |
| latch_offset | 30 | 2 s | 1.1 min | 4.3 min |
| supply | 1 | 52 s | 0.9 min | 0.8 min |
| loop | 8 | 4 s | 0.6 min | 0.4 min |
| field | 1 | 17 s | 0.3 min | 0.2 min |
| noise, qualifier_cosim, qualifier | 7 | 1 to 2 s | 0.2 min | 0.1 min |
| total of the benches | | | 206 min | 198 min |

The planted faults, the tw_ota sign-off, the builds and pytest take the rest of the user time. The chain decks take longer a run than in the run of f0fead9, 150 s against 129 s a threshold sample over a run 1.8 us shorter. No run isolated the cause. Since then the macro gained the threshold select's devices and the start-up's sense, and the latch filters changed. The threshold deck alone at typical took 146 s of user time on an idle machine (`/usr/bin/time signoff sim signoff/teawake.toml threshold --corner typical --samples 0 -j 1`, 2026-12-25).

## Where the time goes next

The threshold bench's 30 samples hold 75 of the 205 CPU-minutes. With the qualifier's d_cosim instance taken out of a copy of the top cell, the threshold deck at typical took 80 s of user time in place of 141 s, which looked like a saving of 45 percent in every chain run. A second trial on 2026-12-25 shows that it is not. With a stand-in qualifier that only holds wake low, the threshold deck at slow with no mismatch took 64 s against 140 s with the co-simulation, but its carrier peaks at rfin fell from 17.9 and 41.8 mV to 16.2 and 37.6 mV at the ramp's ends. The qualifier's events had been holding the accepted step near 3.5 ns (median 3.54 ns over 35004 points), and without them the step grows towards the 5 ns limit, where the trapezoidal rule detunes the Q 20 tank by more. With a 3.5 ns largest step the stand-in's peaks came back to 18.2 and 42.6 mV, and with 2 ns they read 19.0 and 44.6 mV, so the tank gain in benches/antenna.spice is set for the step that the chain decks actually take. These were hand-run copies of the signoff run folder at slow (`ngspice -b run.sp`), beside other runs on the machine, so their times are not comparable with each other. The co-simulation's cost is the finer step that the carrier needs, and a stand-in would need its own tank gain and its own accuracy check. The stand-in is not kept. The trials below were rejected too.

| Trial on the threshold deck | User time | Figure | Kept |
| --- | --- | --- | --- |
| as built, typical | 141 to 146 s | threshold_mv 6.435 mV | yes |
| reltol 2e-3 | 94 s | no crossing on one phase | no |
| gear integration | 200 s | no crossing on one phase | no |
| 5 ns print step | 142 s | no change of time | no |
| rest and ramps 6 us earlier, slow samples 1 to 4 | not timed | thresholds moved by -0.18, +0.04, +0.05 and -0.17 mV, paired by seed | no |

The offset bench holds 93 runs because its rows take 30 samples at each of three corners beside the three runs without mismatch, and the loop bench adds 5 samples at fast for stability_mismatch. The startup bench adds 30 samples at slow for startup_pd_mismatch. The latch bench holds two copies of the latch on 88 us, so that each input level settles behind the latch's input filters.

## The chain on the drawn blocks

With tw_det, tw_latch and tw_bias extracted beside tw_ota, the clean-clone `.ci/run` of 937a048 took 25659 s of user time, 428 CPU-minutes, and 119 minutes of wall time, with a second clean-clone run sharing the machine for its last hour. select_chain and the model bench at typical ran out of time, so the run ended in SIGNOFF FAIL ("The chain on the drawn blocks"). Magic extracts every finger and every dummy as a device of its own, and the first drawing of tw_det held 197 devices against its schematic's 91. The threshold deck at slow with no mismatch took 294.5 s of user time with all four blocks extracted and 246.4 s once tw_det was redrawn with single-finger followers and 128 devices, against 140 s with only tw_ota extracted (`signoff sim` and hand runs of the deck on 2026-12-25, beside other runs). The extracted blocks therefore about double every chain run, which no bench cut so far can absorb. The landed chain simulates tw_ota and tw_bias extracted and tw_det and tw_latch from their schematics. Its clean-clone `.ci/run` of 3cb1401 with an empty HOME took 14421 s of user time, 240 CPU-minutes, and 40.4 minutes of wall time on 8 cores with nothing else running, and ended in SIGNOFF OPEN with exit status 0. From its run folders the threshold bench took 88.9 minutes (178 s a sample), detect 40.2, offset 22.4, model 22.2, wakeup 15.0, select_chain 10.4, clkgen 10.4 and powerup 9.6, which is 239 minutes of bench time in all. The threshold samples took 178 s against 150 s in the run of ae18c23, and the drawn blocks' own configurations add a few minutes.

## Time step of the chain decks

The chain decks run with a 5 ns largest step, which is 15 points per carrier cycle. The threshold bench at typical with no mismatch gives 6.57 mV at that step and 6.52 mV with a 2 ns largest step (`signoff sim` of each on 2026-12-23, schematic), so the step moves the threshold by about 0.05 mV and costs 2.5 times less than the finer one. The step does detune the antenna tank, which the tank gain in benches/antenna.spice allows for.

The 5 ns largest step binds only where there is no carrier. Under the carrier the accepted steps of the threshold bench at slow run through 4.6, 3.7, 3.2, 3.3 and 3.6 ns in each quarter of a carrier cycle at every amplitude, with a quarter of all attempted steps rejected, and neither trtol=30 nor itl4=40 changes a single time point. A 20 ns or 50 ns largest step leaves the CPU time where it was (143 s), because clock edges and the carrier hold the step down, and moves the threshold by 0.04 to 0.07 mV. A 3.2 ns largest step moves it by 0.2 mV. The detector bench keeps its 2 ns step: at 5 ns its 50 mV margin at typical falls from 5.53 to 2.28 mV.

The powerup bench carries no field, so it runs with a 20 ns largest step. With 5 ns it gives the same figures at all three corners: no wake, no above-threshold decision among 72, 74 and 75 counted decisions, and reset falling at 20.44, 16.85 and 14.71 us at slow, typical and fast with either step. The 20 ns runs took 181, 158 and 164 s against 191, 215 and 186 s with 5 ns, each beside other ngspice runs on 2026-12-25 (`signoff sim` of the bench at each corner), so the per-run figure in the table is the mean of the 20 ns runs and not from the clean-clone run.

## CI

`.ci/run` on a clean clone of fde6868 with an empty HOME took 36.6 minutes of wall time on 8 cores and ended in SIGNOFF FAIL, because a pending row (select_reject_00_release) no longer had anything failing under it after the latch filter change. ae18c23 removes that row and changes nothing else that CI reads. The clean-clone run of ae18c23 that followed ended in SIGNOFF OPEN with exit status 0 in 2042 s of CI wall time, and it is the sign-off run that the README and the datasheet quote. Its figures equal those of the run of fde6868. An earlier clean-clone run of abad206, made while other simulations shared the machine, took 209 CPU-minutes and 42.5 minutes.

## Cuts for a CI machine with two cores

Each bench below was run before and after its change on this machine with `signoff sim signoff/teawake.toml BENCH --corner CORNER -j 1 --out build/cpu/NAME` under `/usr/bin/time -v`, on 2026-12-25 with the extracted tw_ota and every other block on its schematic, with two runs of this work at once for most of the time, never more than three, beside other work on the machine. The CPU per run is the user time over the runs. The last column scales each bench's per-run time from the clean-clone run of f0fead9 by the measured ratio.

| Bench | Runs | CPU per run, before | CPU per run, after | How | In CI, before and after |
| --- | --- | --- | --- | --- | --- |
| latch | 3 | 306, 304, 335 s (typical, slow, fast) | 36, 44, 42 s | 1 ns largest step with trtol=1 in place of 0.1 ns, only the measured vectors saved | 14.7 to 1.9 min |
| latch_offset | 30 | 9.4 s | 2.5 s | the latch bench's step | 4.3 to 1.2 min |
| offset | 93 | 28.7 s | 10.7 s | gain sweep in 2 mV steps in place of 0.5 mV, noopiter | 38.3 to 14.3 min |
| detect | 6 | 371 s (typical) | 354 s | run ends at 262 us in place of 270 us | 31.7 to 30.2 min |
| threshold | 30 | 143 s (slow, two samples) | 138 s | run ends at 108.2 us in place of 110 us | 64.7 to 62.4 min |
| total | | | | | 153.7 to 110.0 min |

The five benches lose about 44 CPU-minutes. The model bench runs the offset, latch offset and threshold decks once a corner and gains with them. Its run at typical after the changes took 225 s and reads a model_agreement of 0.033 mV, the figure of the sign-off run of c7a10b9 at typical, but it was not timed before them. The offset_without_fb deck, a study outside CI, keeps its control block equal to the offset deck's.

### Latch bench

The 2 mV decisions are where the integrator shows. A 2 ns largest step with the default trtol gave a wrong 2 mV decision at typical, and on the latch offset bench it moved the trip point by up to 4 mV, with or without trtol=1, as the earlier note on the latch's kickback found at fast. A 1 ns step with trtol=1 keeps the trip point. These are hand-run copies of the signoff run folders at typical (`ngspice -b run.sp` with signoff's start-up file), and for the trip point at fast samples 1 to 3.

| Largest step, trtol | decision_errors | resolve_ns | CPU | Trip point, fast samples 1, 2, 3 |
| --- | --- | --- | --- | --- |
| 0.1 ns, 7 (before) | 0 | 16.32 | 306 s | 1.707, -1.282, 0.798 mV |
| 0.5 ns, 7 | 0 | 16.98 | 60 s | |
| 1 ns, 7 | 0 | 15.31 | 30 s | 1.970, -1.267, 0.447 mV |
| 2 ns, 7 | 1 | 15.74 | 16 s | 5.779, -1.179, 1.882 mV |
| 2 ns, 1 | 0 | 16.18 | 18 s | -2.234, 0.535, -2.322 mV |
| 0.5 ns, 1 | | | | 1.677, -1.267, 0.813 mV |
| 1 ns, 1 (after) | 0 | 16.11 | 30 s | 1.692, -1.267, 0.798 mV |

The latch bench before and after, from `signoff sim` at each corner:

| Corner | decision_errors | hold_errors | resolve_ns | charge_fc |
| --- | --- | --- | --- | --- |
| typical | 0 and 0 | 0 and 0 | 16.32 and 16.11 | 245.4 and 243.7 |
| slow | 0 and 0 | 0 and 0 | 35.42 and 35.22 | 188.0 and 187.3 |
| fast | 0 and 0 | 0 and 0 | 14.51 and 14.24 | 338.8 and 338.6 |

The resolve time moves by at most 0.3 ns against its 100 ns bar. The latch offset bench before and after, samples 1 to 3 of `signoff sim signoff/teawake.toml latch_offset --corner CORNER --samples 3 -j 1`, whose netlist does not change, so the samples pair by seed:

| Corner | Sample 1 | Sample 2 | Sample 3 |
| --- | --- | --- | --- |
| typical | 2.161 and 2.131 mV | -1.765 and -1.750 mV | 0.710 and 0.696 mV |
| slow | 2.395 and 2.395 mV | -2.029 and -2.029 mV | 0.652 and 0.652 mV |
| fast | 1.707 and 1.692 mV | -1.282 and -1.267 mV | 0.798 and 0.798 mV |

Each moves by at most 30 uV, two steps of the binary search, against a sigma of about 2 mV and a 3 mV bar.

### Offset bench

Two thirds of each offset run went into the closed-loop gain sweep, because every one of its 77 points falls back to dynamic gmin stepping, about 480 iterations a point. More iterations do not help (itl2=1000 runs 65 s), nor do a shunt to ground, looser tolerances or the sparse solver. Without ngbehavior=hsa the sweep converges directly in 4 s, but the gain then reads 18.760 in place of 18.714 on the same sample, so the compatibility mode changes the circuit and the decks keep it. The sweep now takes 2 mV steps, and noopiter skips the direct attempt before each stepping, which leaves every figure where it was.

`signoff sim signoff/teawake.toml offset --corner typical -j 1` before and after gives these rows. The netlist does not change, so sample n of one run pairs with sample n of the other.

| Row | Before | After |
| --- | --- | --- |
| offset_residual | 61.999 uV | 61.999 uV |
| amplifier_gain, _low, _high | 18.6464, 18.6247, 18.6506 | 18.6463, 18.6207, 18.6506 |
| offset_sampled_c1 | -219.213 uV | -219.214 uV |
| offset_sampled_c2 | 258.316 uV | 258.318 uV |

Over the 30 paired samples at typical the largest change is 0.0002 in gain, 0.0066 in gain_low, 0.0003 uV in the residual and 0.002 uV in the mid-phase samples. At slow and fast, samples 1 to 3 were run as hand-run copies of the typical sample decks with the slow and fast model headers and the same seeds, and the largest change is 0.0005 in gain, 0.064 in gain_low (fast, sample 3, 18.65 to 18.59, against the bar of 18), 0.001 uV in the residual and 0.006 uV in the mid-phase samples.

The settling before the window was not cut. The means of single chopper periods on the same copies still fall by a factor of 0.55 a period at slow, so the 10-period mean from 24 us reads 32.9 uV on slow sample 1 where its last period reads 24.8 uV. Any shorter settling would move the residual.

### Detect and threshold run ends

A transient's time points do not depend on where it ends, so a shorter run leaves every earlier point as it was. The detect bench now ends 102 us after the 50 mV burst starts, where a 32nd decision or a wake later than its 100 us bar would miss its row anyway. Such a late figure is no longer in the record and reads failed, which fails its row, and a test of tools/decisions.py holds that. The threshold bench reads its last down-ramp decision from the clock rise at 107 us before the fall at 108 us and now ends at 108.2 us.

| Run | Figures before and after | Record |
| --- | --- | --- |
| detect, typical, 1.8 V | t32_us 69.002, wake_us 70.005, hits15 0, wake_early 0, peak15_mv 15.009, peak50_mv 50.078, all equal | detect.txt equal to the last digit up to 262 us |
| threshold, slow, samples 1 and 2 | threshold_mv 6.39062 and 6.15524, both equal | threshold.txt equal to the last digit up to 108.2 us |

### What was not cut

| Bench | Why |
| --- | --- |
| threshold | The model bench's own testbench (model/threshold_tb.sv) fixes the release at 2 us, the rest to 28 us and the ramps to 68 and 108 us, and reads its threshold in the windows that signoff/benches/chain.toml gives the transistor bench, so the rest and the ramps move only together with it. The rest is not longer than it must be, since a ramp from 20 us found no up crossing at slow (see "Threshold ramps shortened past the loop's lag"). |
| threshold, detect, wakeup | The step is held down by the carrier and the clock edges, not by the largest step (see above). bypass=1 made the threshold read 2.57 mV in place of 6.39 mV. |
| wakeup | Each case runs from its release to the next, and the last one to the end of the run, so a shorter run checks fewer decisions. |
| clkgen | With a 1 ns largest step the dead-time measure found no chopper edge at typical and 1.4 V, and with trtol=1 it moved the dead times by up to 0.86 ns and the latch current by 13 percent at fast. A 5 ns step stopped the chopper phases. The bench keeps 0.5 ns until a finer step shows what the converged figures are. |
| detector | See the step of the chain decks above. |

### Detect and wakeup

The detect bench's 50 mV burst now starts 8 us after the 15 mV burst ends, at 148 us in place of 160 us, and the run ends 102 us after it, at 250 us. The detector's source settles with a time constant near 0.4 us and the loop's near 4 us at slow, so the chain has forgotten the 15 mV burst within that gap. The wakeup bench's two releases with 50 mV present last 36 us each in place of 54 and 56 us, so the run ends at 208 us in place of 246 us. Each still checks 13 decisions after the slowest settling of 9.0 us. At slow, the corner with the slowest loop, `signoff sim signoff/teawake.toml detect --corner slow` before (tree of 0415653) and after gave t32_us 69.002 and 69.002, wake_us 70.006 and 70.006 and hits15 0 and 0 at 1.5 V and at 1.4 V alike. `wakeup --corner slow` after the cut gave settle times of 9.02 and 8.98 us, no above-threshold decision and no wake without a field or with 15 mV, the figures that the start-up note records before it. All runs were on 2026-12-25, with the extracted tw_ota and every other block on its schematic. The cuts take 4.6 percent off the detect run and 15 percent off the wakeup run.
