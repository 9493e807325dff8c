# Mid-phase samples at fast

## Failure

The rows offset_sampled_c1 and offset_sampled_c2 take the difference at the latch inputs, behind their 500 kOhm and 2 pF filters, at mid-phase in each chopper phase. With the extracted tw_ota of the sign-off run of 2026-12-24 they read -248 to 239 uV (c1) and -251 to 278 uV (c2) at fast, against 200 uV, as mean and 3 sigma of 30 samples. They are met at typical and slow.

## Cause

The chopped offset is a square wave at the amplifier's input, and the loop turns it into a ripple at out. For a single-pole loop of bandwidth f_bw chopped at f_chop, the mid-phase value is 1 - sech(pi f_bw / 2 f_chop) of the offset, which is 0.088 at 69 kHz and 0.031 at 40 kHz. It grows about with the square of the bandwidth, as the first attempt said. Over the 30 samples at fast, a straight line through each figure against the offset with the choppers held in phase c1 gives these slopes.

| figure | slope | sigma left after the line |
| --- | --- | --- |
| out at mid-phase c1 | +0.087 | 14.0 uV |
| out at mid-phase c2 | -0.081 | 13.5 uV |
| latch inputs at mid-phase c1 | -0.076 | 13.9 uV |
| latch inputs at mid-phase c2 | +0.082 | 13.4 uV |

The correction is that the latch filter, whose pole sits near 160 kHz, adds about 57 degrees of lag at 250 kHz and so turns the sign over at the latch inputs. The ripple is what misses. The part of the samples that does not follow the held offset has a sigma of 14 uV.

The held offset is 1.04 mV sigma. Turning mismatch on in one group of devices at a time, with each device keeping its own draw, splits it as follows at fast over the first 20 samples.

| group | chopped part, sigma | part that is not chopped, sigma |
| --- | --- | --- |
| input pair MINA, MINB (lvt, 240 um2 a side) | 830 uV | 0.9 uV |
| top sources MTOPA, MTOPB (4 units of W 4 L 4 a side) | 530 uV | 0.9 uV |
| folding sinks MSINKA, MSINKB | 410 uV | 0.9 uV |
| sink degeneration resistors | 262 uV | 0.9 uV |
| cascodes | 0 | 8.1 uV |
| chopper switches | 0.4 uV | 1.1 uV |
| all together | 1043 uV | 8.0 uV |

The pair sets 63 percent of the variance, since the lvt pfet mismatches by 10.9 mV um against 5.9 for the plain pfet. The top sources come second because they are not degenerated.

## Attempts

| attempt | change | offset_sampled_c1 at fast | offset_sampled_c2 at fast | other figures |
| --- | --- | --- | --- | --- |
| 1 | analysis only | -248 to 239 uV | -251 to 278 uV | held offset 1.06 mV sigma |
| 2 | input pair W 320 L 3 (four times the area, same W/L) | -245 to 241 uV | -223 to 225 uV | held offset 0.93 mV sigma; slope at the latch rose to 0.079 and 0.086; at typical residual_law 1.74, law_own_slope -11.1 uV/MHz |
| 3 | attempt 2 and top sources of W 8 L 8 units, with their diode (four times the area, same W/L) | -133 to 155 uV | -182 to 178 uV | held offset 0.58 mV sigma; see below |
| 4 | latch input filters of 125 kOhm and 2 pF on each side instead of 500 kOhm | -45.1 to 56.1 uV | -52.8 to 66.1 uV | met at every corner, see "Attempt 4" |

Attempt 3 meets both rows at fast. Its other figures are these.

| row | corner | figure | limit |
| --- | --- | --- | --- |
| offset_residual | fast | -69.2 to 78.6 uV, 30 samples | within 200 uV |
| amplifier_gain, _low, _high | fast | 18.74, 18.68, 18.75 | 18 to 22 |
| amplifier_bandwidth | fast | 68.6 kHz | 40 to 70 kHz |
| stability | fast | 98.0 deg | at least 60 deg |
| stability_mismatch | fast | 97.9 deg, worst of 5 samples | at least 60 deg |
| residual_law | slow, typical, fast | 1.55, 1.84, 1.88 | 0.5 to 2.0 |
| law_own_slope | slow, typical, fast | -6.9, -25.5, -12.6 uV/MHz | within 10 uV/MHz |
| tw_ota sign-off | all | SIGNOFF PASS, 20667 um2 | |

The larger pair moves residual_law from about 1.3 to 1.7 to 1.9, near its bar of 2.0. law_own_slope at typical more than doubles, from -11.5 to -25.5 uV/MHz. With the top sources alone it reads -13.5 uV/MHz and with the pair alone -11.1, so the two changes together do much more than each. At typical the mean residual with nothing injected is 2.0, 0.4, -4.0 and -19.9 uV at 125 kHz, 250 kHz, 500 kHz and 1 MHz, so the slope comes from the 1 MHz point. That is where the half period nears the 0.4 us time constant of the detector's source impedance.

## Attempt 4

### Analysis

The ripple at out does not cross zero at mid-phase. In each phase out approaches its new level fastest at the start, so the crossing comes early and out still reads +0.088 of the held offset at mid-phase at fast. The 500 kOhm and 2 pF filter delays the ripple by more than that lead. Its time constant is 0.77, 0.97 and 1.18 us at fast, typical and slow (res_high_po and MIM at each corner's values), and it carries the crossing well past mid-phase, so the sample reads -0.075 instead. The ripple sampled is then about as large as with no filter, with the sign turned over.

Three routes were open. A filter of about a quarter of the time constant would delay the ripple by about its lead, so the crossing would land back on mid-phase. A later latch clock would put the sample on the crossing behind today's filter. A smaller unchopped offset would shrink the ripple itself. To choose, the 30 offset bench runs at each corner were rerun by hand with extra out-side filters behind an ideal buffer, which the rest of the deck does not see, and with the as-built filter's output read at later instants. The table gives the worst of the four bounds (mean and 3 sigma, c1 and c2) against the 200 uV row.

| Case | Fast | Typical | Slow |
| --- | --- | --- | --- |
| As built, 500 kOhm | 284 uV | 258 uV | 229 uV |
| Out side 100 kOhm | 154 uV | 82 uV | 99 uV |
| Out side 150 kOhm | 78 uV | 91 uV | 151 uV |
| Out side 200 kOhm | 83 uV | 150 uV | 196 uV |
| Sample 0.4 us after mid-phase | 69 uV | 81 uV | 119 uV |
| Sample 0.5 us after mid-phase | 125 uV | 68 uV | 96 uV |
| Sample 0.6 us after mid-phase | 200 uV | 106 uV | 91 uV |

Both timing routes work, but not equally well. The sample instant has to sit within about 0.1 us of the crossing, which is 0.35, 0.45 and 0.55 us after mid-phase at fast, typical and slow. A delay that long in tw_clkgen, from the delay stages' 125 nA, needs about 60 fF and draws about C V f = 56 nA at 500 kHz. The clock_delay_current row allows 50 nA, and the two delay stages already draw 23.7 nA, so this route was not drawn (an estimate, not a run). The filter route changes two resistor lengths. Its optimum moves from about 100 kOhm at slow to 175 kOhm at fast, and any length from 100 to 150 kOhm keeps every corner under about 155 uV. Cutting the held offset only scales the ripple with the square root of the input devices' area, where the other routes cancel it. Attempt 3 took four times the area for a factor of 0.56 and reached 182 uV, and it needs the layout to follow, so it was not repeated.

### The kick

The first trial shortened only the out side to 125 kOhm and left vdr behind 500 kOhm, so that the kick on vdr stayed as it was. It met both rows at every corner, with -44.2 to 55.6 and -49.5 to 62.4 uV at fast and worst bounds of 99.4 uV at typical and 137.1 uV at slow, but the latch bench at fast gave 4 wrong decisions and a 2012 ns resolve at -2 mV. The kick at vdrlatch is 25 mV peak to peak. With unequal resistors the two hold capacitors shed it at different rates, and the difference still left at the next decision acts as an offset. A hand-run copy of the latch bench at fast, 13 us at +10 mV, gives these differences at the latch inputs just before each decision.

| Filters, out and vdr | Difference before a decision | Offset from the kick |
| --- | --- | --- |
| 500 and 500 kOhm | 10.35 mV | 0.35 mV |
| 125 and 500 kOhm | 13.45 mV | 3.45 mV |
| 125 and 125 kOhm | 10.51 mV | 0.51 mV |

Both sides are now 125 kOhm. The kick then reaches vdr over a quarter microsecond instead of a microsecond, so the replica follower sees more of it. A hand-run copy of the threshold deck at fast with no field, 30 us long, measured vdm - vdr averaged from 18 to 30 us.

| Case | vdm - vdr | Ripple on vdr, peak to peak |
| --- | --- | --- |
| Latch clock held low, no kick | -6.752 mV | 0.26 mV |
| 500 kOhm on each side | -6.729 mV | 0.63 mV |
| 125 kOhm on each side | -6.705 mV | 1.35 mV |

The rectified part of the kick grows from 0.023 to 0.047 mV, which is small against the 3.32 mV of detector_clears_50mv at fast. The 2.6 mV that the kick once cost came from a latch with no filter. The detect bench at fast, where the kick once cost a wake, still wakes at 70.0 us and detects 50 mV in 69.0 us at 1.8 and 1.4 V, with no decision above the threshold at 15 mV.

### Results

The change is the length of the two filter resistors, W 0.35 L 125 of res_high_po, in spice/teawake.spice and in the benches that copy the filter (offset, offset_without_fb, latch, latch_offset). The hold capacitors stay. The amplifier is the extracted tw_ota core, the other blocks are schematics.

| Row | Corner | Before | After | Limit |
| --- | --- | --- | --- | --- |
| offset_sampled_c1 | fast | -246.9 to 241.5 uV | -45.1 to 56.1 uV | within 200 uV |
| offset_sampled_c2 | fast | -254.5 to 284.0 uV | -52.8 to 66.1 uV | within 200 uV |
| offset_sampled_c1 | typical | -219.2 to 215.2 uV | -72.9 to 78.8 uV | within 200 uV |
| offset_sampled_c2 | typical | -234.6 to 258.3 uV | -91.0 to 105.4 uV | within 200 uV |
| offset_sampled_c1 | slow | -179.4 to 181.4 uV | -100.4 to 107.7 uV | within 200 uV |
| offset_sampled_c2 | slow | -206.5 to 229.1 uV | -124.4 to 142.5 uV | within 200 uV |
| offset_residual | fast, typical, slow | -44.4 to 55.7, -52.4 to 62.0, -78.2 to 91.3 uV | -44.4 to 55.7, -52.2 to 61.7, -77.3 to 90.2 uV | within 200 uV |
| amplifier_gain, _low, _high | fast, typical, slow | 18.73, 18.64, 18.74; 18.65, 18.62, 18.65; 18.53, 18.52, 18.53 | the same | 18 to 22 |
| latch_decisions, latch_hold | slow, fast | 0, 0 | 0, 0 | 0 |
| latch_resolve | slow, fast | 35.4 ns, 14.5 ns | 35.6 ns, 16.1 ns | at most 100 ns |
| latch_offset_sigma | typical | 2.04 mV | 2.04 mV | at most 3 mV |
| threshold_mv, no mismatch | typical | 6.444 mV (6.257 and 6.630 by phase) | 6.445 mV (6.619 and 6.271 by phase) | |

The unfiltered out ripple falls too, from a slope of 0.088 to 0.054 at fast, because the 2 pF now loads out more tightly through the shorter resistor. Against the held offset over the 30 samples, the slopes at the latch inputs in c1 and c2 are now -0.003 and +0.010 at fast, -0.016 and +0.025 at typical and -0.020 and +0.033 at slow, where they were -0.075 and +0.083, -0.065 and +0.074, and -0.049 and +0.062. The threshold bench's threshold moves by 0.001 mV, and its two phases trade places, as the sign of the sampled ripple turns over.

The rows law, loop and detector do not hold the filter, and their decks are the same as before the change. They read residual_law 1.203 and 1.188 and law_own_slope -3.05 and 0.81 uV/MHz at typical and fast, stability 99.0 deg, amplifier_bandwidth 69.3 kHz, fb_pole -0.25 dB and stability_mismatch 98.9 deg at fast, and detector_clears_50mv 3.32 mV, detector_rejects_15mv 6.31 mV and detector_offset_sign -6.73 mV at fast.

### Paired samples

The offset bench expands the bias and the level detector of its rig first, then the source capacitors, tw_amp, the two filter resistors and the two hold capacitors. The change gives two of those resistors a new length and adds or removes no device, so no draw moves. The held offset of each of the 30 samples is the same before and after to within 1e-5 uV at every corner, and the gains are equal, so each before and after figure compares the same samples. Two traps met on the way bear on any such comparison. A hand-run copy of a run deck deals other draws unless it runs with the run folder's start-up file, which sets ngbehavior to hsa. A MIM capacitor added as the deck's last line re-dealt every draw, while a res_high_po added there moved none, so the hand-run filter copies used plain capacitors of the corner's MIM value.

### The loop bench without the filter

The loop bench loads out with the latch's 20 fF only, not with the filter. In hand-run copies of the loop deck with the filters added on both loops (plain capacitors of the corner's MIM value), amplifier_bandwidth reads 28.2 kHz at slow and 49.1 kHz at fast with 500 kOhm, and 29.1 and 50.7 kHz with 125 kOhm, against 40.4 and 69.3 kHz without. The phase margin moves from 98.0 to 96.9 deg at slow and from 99.0 to 97.6 deg at fast. The 2 pF behind the filter adds to out's own 3.7 pF, and it did so with 500 kOhm as well, since both resistors are small against 2 pF at 40 kHz. The offset bench does hold the filter, so its figures above include this load. If out's load is trimmed to bring the bandwidth back, the ripple grows and the filter's length must be chosen again.

## Status

Attempt 4 is in the design, and both rows are met at every corner with at least 57 uV to spare. Attempt 3 was kept on the branch attempt-sampled, which is gone, and is not in the design. It met the mid-phase rows at fast and passed the core's own sign-off, but law_own_slope at typical was twice as far from its bar, and residual_law sat close to its upper bar. The offset bench at typical and slow with 30 samples, noise at every corner, and loop at typical and slow were not run on it.

## Runs

The figures of attempts 1 to 3 are from the extracted core on 2026-12-24. The rows come from `signoff sim signoff/teawake.toml offset --corner fast --samples 30 -j 2`, `law --corner CORNER` and `loop --corner fast --samples 5`, and `signoff run signoff/tw_ota.toml`. The law figures of each change alone come from the same command in copies of the project with one change each. The split by group comes from hand-run copies of the signoff offset runs at fast, with the choppers held in each phase and model copies whose mismatch draw is scaled by an instance parameter. None of these folders were kept.

The figures of attempt 4 are from the extracted core with the other blocks on their schematics, on 2026-12-25. The rows come from `signoff sim signoff/teawake.toml BENCH --corner CORNER --samples N -j 1` (offset at fast before the change with `-j 2`), with N = 30 for offset and latch_offset, 5 for loop at fast and 0 otherwise, in the worktree's uncommitted folders build/sim-offset-CORNER-before and -after, build/sim-latch-CORNER-before and -after, build/sim-latch_offset-typical-before and -after, build/sim-threshold-typical-before and -after, build/sim-law-typical, build/sim-law-fast, build/sim-loop-fast, build/sim-loop-slow, build/sim-detector-fast and build/sim-detect-fast-after. The out-only trial's folders end in -outonly. The hand-run copies (extra filters on the 30 offset runs of each corner, the latch bench cut to 13 us, the threshold deck cut to 30 us with no field, the loop deck with the filters) ran in build/scratch with each run folder's start-up file. The corner values of the filter's parts come from an operating point and one AC point of a single res_high_po W 0.35 L 500 and MIM W 31 L 31 under each corner's model lines.
