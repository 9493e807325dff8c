# Threshold mismatch at typical and fast

The threshold row of the specification holds the threshold's sigma over 30 mismatch samples at the slow corner, which CI runs. `make threshold-mismatch` runs the same threshold bench with 30 samples at typical and fast as well, outside CI, and the detector bench at each corner beside it. This record gives the margins at the two stated field levels in units of that sigma.

The threshold is the rise of vdm above its no-field level at which the chain's decisions change, averaged over the up and down ramps and over the two chopper phases. The detector bench gives the rise of vdm at a 50 mV and at a 15 mV peak. The margin at 50 mV is the rise at 50 mV less the mean threshold, and the margin at 15 mV is the mean threshold less the rise at 15 mV. The worse-phase figure is the higher phase's threshold for the 50 mV margin and the lower one's for the 15 mV margin.

## Where the sigma comes from

Before the blocks were drawn, the threshold's sigma at slow was split by block. Each set below is the threshold bench at slow, `signoff sim signoff/teawake.toml threshold --corner slow --schematic --samples 15 -j 2`, on a copy of the tree of 531af77 (every block on its schematic with its estimated wire loads) whose netlists give every device outside the named block mult=1e12. In the kit's models mult only divides the mismatch draw, so each device keeps its own draw and the samples stay paired by seed across the sets. The kit's standard cells inside tw_clkgen and tw_latch keep their mismatch in every set. The bench with no mismatch reads 5.841 mV on the same tree.

| Mismatch on in | Sigma over 15 samples at slow | RMS of the change from no mismatch |
| --- | --- | --- |
| every block | 0.646 mV | 0.635 mV |
| tw_det | 0.570 mV | 0.552 mV |
| tw_ota and tw_fb, with the amplifier's capacitors | 0.201 mV | 0.230 mV |
| tw_latch, with the latch input filters' capacitors | 0.194 mV | 0.253 mV |
| tw_clkgen and tw_bias | 0.082 mV | 0.090 mV |
| root sum of the four blocks' squares | 0.640 mV | |

The squares add up to the whole within a percent, but the samples do not. The amplifier's and the latch's changes are not spread like their offsets. Every one of their 15 changes falls on about 0, +0.24 or +0.44 mV. The threshold is the mean of four crossings, one per ramp and chopper phase, and each crossing can only move by a whole decision, about 0.9 mV of vdm apart on the sign-off ramp. A small offset from the amplifier or the latch therefore moves one or two of the four crossings by a decision or leaves all of them, and the mean moves by a quarter or a half of that spacing. The sum of the four blocks' changes misses the whole sample's change by -0.41 mV on average and 0.28 mV in sigma for the same reason. The part of the sigma that did not close against the blocks' offsets is this quantisation of the ramp's decisions, and not a missing block.

The detector holds nearly all of the rest. Its no-field offset at code 01 alone, from the select_offset bench at slow with 30 samples on the same kind of copies, splits as follows.

| Mismatch on in | Sigma of the no-field offset at code 01 |
| --- | --- |
| all of tw_det | 0.477 mV |
| MD and MR alone | 0.348 mV |
| the nineteen sink units alone | 0.292 mV |

The follower pair sets 53 percent of the offset's variance and the sink units 37 percent, and the two add to 0.454 mV. The drawn arrays were placed for both. MD and MR share one common-centroid array with dummies, and the sink units one array whose every code shares the centre. A layout can only keep gradients and wiring out of the ratio, since the random part is set by the devices' area, which the drawing leaves as it was.

## Results

The results below predate the drawn tw_det, tw_latch and tw_bias. `make threshold-mismatch` has not run on those extracted blocks yet, which signoff/pending lists. The typical and fast columns come from `make threshold-mismatch JOBS=5` on 2026-12-24, on the tree of commit ad890b6, after the sink units were enlarged and with the latch tail gate and the make-before-break demodulator landed. That target runs `signoff sim signoff/teawake.toml threshold -D threshold_deck=threshold_wide --corner C --samples 30` and `signoff sim signoff/teawake.toml detector --corner C` for each corner. The wide deck's netlist differs from the sign-off deck only in the ramp's top, 55 mV in place of 42 mV. The slow column comes from the sign-off run's threshold bench (30 samples, sign-off deck) and detector bench in the clean-clone CI of 8d7bce2, after the sink change and before the latch and demodulator changes. Every sample found a crossing on both ramps at every corner. The tw_ota core is extracted and every other block is a schematic. The sigma is the sample standard deviation of the 30 thresholds.

| Figure | slow | typical | fast |
| --- | --- | --- | --- |
| mean threshold, mV of vdm | 5.77 | 6.43 | 7.29 |
| sigma, mV | 0.57 | 0.50 | 0.44 |
| highest worse-phase threshold, mV | 6.82 | 7.52 | 8.49 |
| lowest worse-phase threshold, mV | 4.35 | 5.40 | 6.03 |
| rise of vdm at 50 mV, mV | 13.01 | 12.03 | 10.65 |
| rise of vdm at 15 mV, mV | 1.27 | 1.16 | 1.02 |
| margin at 50 mV, mV | 7.25 | 5.60 | 3.35 |
| margin at 50 mV, sigma | 12.7 | 11.3 | 7.7 |
| margin at 15 mV, mV | 4.50 | 5.27 | 6.28 |
| margin at 15 mV, sigma | 7.9 | 10.6 | 14.4 |
| margin at 50 mV from the highest worse-phase sample, mV | 6.20 | 4.51 | 2.16 |

Before the sink change the sigma was 0.73, 0.70 and 0.63 mV at slow, typical and fast, and the margin at 50 mV at fast was 5.6 sigma.

## Balance

At typical the two margins are within one sigma of each other (11.3 and 10.6). At fast the margin at 50 mV is 7.7 sigma against 14.4 at 15 mV, so fast is the worst corner and the threshold sits too high there, while at slow it sits low (12.7 against 7.9 sigma). Moving it down by about 1.5 mV of vdm at fast alone would balance the two there at about 11 sigma.

The threshold in vdm is UT ln 1.25 and grows with absolute temperature, while the rise at a given peak falls as 1/UT. From 0 C to 70 C the threshold should therefore fall by about a fifth to sit midway, and it rises by a fifth instead. A ratio of currents in weak inversion can't fall with temperature. A replica ratio of 1 + x, where x is a current of the form V_GS over R against the PTAT unit, would fall by about 40 percent over the range, but x would then follow the process spread of V_GS by about 15 percent, which the ratio of equal units avoids. That is a change of architecture and has had no review, so it is not built.

With the ratio fixed at 5:4, the one balance open is across corners, the fast margin at 50 mV against the slow margin at 15 mV, and the lever is the threshold's sigma, which divides every margin. The sink units were enlarged for that (see "Threshold sigma set by the sink ratio"). The two worst margins are now 7.7 sigma at fast and 50 mV and 7.9 sigma at slow and 15 mV, so they are balanced across corners. Within the fast corner the margins are still 7.7 against 14.4 sigma, which only a ratio that falls with temperature would move. The item threshold_mismatch stays in signoff/pending for that reason.

The sign-off deck ramps the peak from 15 to 42 mV, which suits the slow corner. The threshold sits at 41.6 mV of peak at fast, and with that deck 25 of the 30 fast samples and 4 of the typical ones found no crossing. These runs use a deck whose ramp goes up to 55 mV in the same time, and which is otherwise the same bench. At slow that steeper ramp left 10 of 30 samples without a crossing on the way down, so the slow column comes from the sign-off deck.
