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

## Status

Attempt 3 is kept on the branch attempt-sampled and is not in the design. It meets the mid-phase rows at fast and passes the core's own sign-off, but law_own_slope at typical is twice as far from its bar, and residual_law sits close to its upper bar. The offset bench at typical and slow with 30 samples, noise at every corner, and loop at typical and slow have not been run on it yet. The next step is to find what moves the residual at 1 MHz once both the pair's and the top sources' capacitances grow. A smaller trade, such as a pair of three times the area with the W 8 L 8 top sources, may keep the mid-phase rows with less effect on the law.

## Runs

All figures are from the extracted core on 2026-12-24. The rows come from `signoff sim signoff/teawake.toml offset --corner fast --samples 30 -j 2`, `law --corner CORNER` and `loop --corner fast --samples 5`, and `signoff run signoff/tw_ota.toml`. The law figures of each change alone come from the same command in copies of the project with one change each. The split by group comes from hand-run copies of the signoff offset runs at fast, with the choppers held in each phase and model copies whose mismatch draw is scaled by an instance parameter. None of these folders were kept.
