# Threshold mismatch at typical and fast

The threshold row of the specification holds the threshold's sigma over 30 mismatch samples at the slow corner, which CI runs. `make threshold-mismatch` runs the same threshold bench with 30 samples at typical and fast as well, outside CI, and the detector bench at each corner beside it. This record gives the margins at the two stated field levels in units of that sigma.

The threshold is the rise of vdm above its no-field level at which the chain's decisions change, averaged over the up and down ramps and over the two chopper phases. The detector bench gives the rise of vdm at a 50 mV and at a 15 mV peak. The margin at 50 mV is the rise at 50 mV less the mean threshold, and the margin at 15 mV is the mean threshold less the rise at 15 mV. The worse-phase figure is the higher phase's threshold for the 50 mV margin and the lower one's for the 15 mV margin.

## Results

The figures come from `signoff sim signoff/teawake.toml threshold --corner typical --samples 30` and `--corner fast` while the threshold deck itself had the 55 mV top. That ramp has since moved to a deck of its own, which `make threshold-mismatch` selects with `-D threshold_deck=threshold_wide` and whose netlist differs from the one run only in the place of the ramp's parameter line. The margins use `signoff sim signoff/teawake.toml detector --corner typical,fast,slow`, on 2026-12-24, with the extracted tw_ota and every other block on its schematic. The slow column comes from `signoff sim signoff/teawake.toml threshold --corner slow --samples 30` on the sign-off deck, the same day. The sigma is the one that signoff prints for each corner.

| Figure | slow | typical | fast |
| --- | --- | --- | --- |
| mean threshold, mV of vdm | 5.92 | 6.19 | 6.96 |
| sigma, mV | 0.73 | 0.70 | 0.63 |
| highest worse-phase threshold, mV | 7.26 | 7.48 | 8.28 |
| lowest worse-phase threshold, mV | 4.33 | 4.68 | 5.18 |
| rise of vdm at 50 mV, mV | 12.95 | 11.92 | 10.50 |
| rise of vdm at 15 mV, mV | 1.27 | 1.16 | 1.01 |
| margin at 50 mV, mV | 7.03 | 5.73 | 3.54 |
| margin at 50 mV, sigma | 9.7 | 8.1 | 5.6 |
| margin at 15 mV, mV | 4.66 | 5.03 | 5.95 |
| margin at 15 mV, sigma | 6.4 | 7.2 | 9.5 |
| margin at 50 mV from the highest worse-phase sample, mV | 5.70 | 4.44 | 2.22 |

## Balance

At typical the two margins are within one sigma of each other. At fast the margin at 50 mV is 5.6 sigma against 9.5 at 15 mV, so fast is the worst corner and the threshold sits too high there, while at slow it sits low (9.7 against 6.4 sigma). Moving it down by about 1.2 mV of vdm at fast alone would balance the two there at about 7.6 sigma.

The threshold in vdm is UT ln 1.25 and grows with absolute temperature, while the rise at a given peak falls as 1/UT. From 0 C to 70 C the threshold should therefore fall by about a fifth to sit midway, and it rises by a fifth instead. A ratio of currents in weak inversion can't fall with temperature. A replica ratio of 1 + x, where x is a current of the form V_GS over R against the PTAT unit, would fall by about 40 percent over the range, but x would then follow the process spread of V_GS by about 15 percent, which the ratio of equal units avoids. That is a change of architecture and has had no review, so it is not built.

With the ratio fixed at 5:4, the one balance open is across corners, the fast margin at 50 mV against the slow margin at 15 mV, and the lever is the threshold's sigma, which divides every margin. The sink units were enlarged for that (see "Threshold sigma set by the sink ratio"), which cut the detector's own offset sigma at slow from 0.576 to 0.386 mV. The typical and fast columns above are from before that change and have not been run again. The item threshold_mismatch stays in signoff/pending.

The sign-off deck ramps the peak from 15 to 42 mV, which suits the slow corner. The threshold sits at 41.6 mV of peak at fast, and with that deck 25 of the 30 fast samples and 4 of the typical ones found no crossing. These runs use a deck whose ramp goes up to 55 mV in the same time, and which is otherwise the same bench. At slow that steeper ramp left 10 of 30 samples without a crossing on the way down, so the slow column comes from the sign-off deck.
