# Device count of the extracted tw_det

tw_det holds the envelope detector MD and its replica MR as one common-centroid array with dummies, nineteen sink units in a second array with dummies, the threshold select, the rfb generator and the source capacitors. Magic extracts every finger as a device of its own, and ngspice simulates each extracted MOSFET as a BSIM4 instance with its body network, dummies with all terminals on vss included.

## Failure

The chain's benches became slower once they simulated the extracted tw_det, tw_latch and tw_bias. The extracted tw_det held 197 devices against the schematic's 91. MD and MR alone were 60 devices, four units a side of five fingers W 10.5 L 2.1 and four dummies of five fingers each, where the schematic has two. 48 devices had every terminal on one net.

## Cause

The detector deck spends most of its time evaluating devices. At typical, ngspice spent 79.7 s of its 112.9 s of analysis loading the matrix, over 2100 circuit equations and 43949 time points. Each finger adds a device to evaluate and, through its internal nodes, equations to factor.

## Fix

The drawing keeps the arrays and their centroids and draws fewer, wider fingers. LVS merges the parallel fingers, and the schematic is unchanged.

| Devices | Before | After |
| --- | --- | --- |
| MD, MR | four units a side of five fingers W 10.5 L 2.1 | four units a side of one finger W 52.5 L 2.1, ABBA over BAAB |
| follower dummies | four of five fingers | four of one finger W 52.5 L 2.1, at the row ends |
| sink dummies | 26, a full ring with corners | 20, the ring without its corners, and the middle row closed by its own end dummies |
| MCB1..9 | two fingers W 10 L 12 | one finger W 20 L 12 |
| MCLD, MCLU | four fingers W 5 L 0.5 | one finger W 20 L 0.5 |
| MGF, MC | two and five fingers | unchanged |

Every sink unit still has a unit or a dummy of its own size on all four sides, and MKR7 stays at the centre of the sink array.

A follower finger 52.5 um wide puts the middle of its diffusion more than 15 um from the tap strips above and below the row, which the latch-up rule LU.2 does not allow. The follower rows therefore have 2 um gaps, each with a p-tap column that joins the tap strip under the row.

The follower region now sits at the bottom of the stack, below the rfb generator. The first drawing kept it between the rfb generator and the sink array, where its taller rows lengthened the loop's error and charge_gate trunks by about 100 um. The wiring capacitance from error to rfb rose from 21.8 to 30.8 fF and from charge_gate to rfb from 11.3 to 18.7 fF, and rfb took 9.3 us in place of 6.8 us to settle within 5 mV after the power-down release. At the bottom, the follower rows lie outside those trunks, which now carry 19.5 and 7.6 fF, and rfb settles in 6.8 us again.

MGF keeps its two fingers of W 15, since one finger of W 30 broke the same rule and saves only one device. MC keeps its five fingers of W 2. Drawn as one finger of W 10 it fell in another model bin than its diode MCD of W 2, and rfb at the end of the settling fell from 0.9935 to 0.9855 V in the detector bench.

### Gate resistance of the wide follower finger

Each follower finger is contacted at its lower end. With the kit's 48.2 Ohm per square of gate poly, 25 squares give 1.2 kOhm end to end, and 0.40 kOhm seen from the contact along the distributed gate. The whole gate area at full oxide capacitance (8.3 fF/um² for an oxide of 4.15 nm) is 0.92 pF, so the time constant is at most 0.37 ns and the corner at least 430 MHz. At 13.56 MHz the carrier at MD's gate loses 0.05 percent of its amplitude and lags by 1.8 degrees, which is harmless for an envelope detector. MR's gate carries rfb, which has no carrier. This is an estimate from the sheet resistance and the oxide, since the extracted netlist does not model gate resistance. The single clamp finger, 40 squares and at most 83 fF, gives 53 ps.

## Results

| Model | Before | After |
| --- | --- | --- |
| nfet_01v8_lvt | 64 | 16 |
| nfet_01v8 | 87 | 66 |
| pfet_01v8 | 12 | 12 |
| cap_mim_m3_1 | 16 | 16 |
| res_high_po_0p35 | 18 | 18 |
| all devices | 197 | 128 |
| with every terminal on one net | 48 | 26 |

| Figure | Before | After |
| --- | --- | --- |
| offset_ratio_01 on tw_det's own bench, typical | 1.1143 | 1.1137 |
| offset_ratio_01 on tw_det's own bench, slow | 1.1395 | 1.1387 |
| offset_ratio_01 on tw_det's own bench, fast | 1.0907 | 1.0903 |
| detector_clears_50mv, typical | 5.513 mV | 5.517 mV |
| detector_rejects_15mv, typical | 5.324 mV | 5.347 mV |
| offset_ratio_01 in the detector bench, typical | 1.0369 | 1.0364 |
| rfb settling after the power-down release | 6.75 us | 6.78 us |
| user time of the detector bench at typical | 108.7 s | 91.3 s |
| threshold_mv of the threshold bench at slow, no samples | 5.727 mV | 5.705 mV |
| user time of the threshold bench at slow, no samples | 294.5 s | 246.4 s |
| tw_det area | 35500 um² | 50650 um² |

The detector bench's time and the threshold bench's time both fall by 16 percent and not by the share of devices removed, since the other blocks stay in the decks as they were. In copies of the two run decks, run side by side with `rusage all`, the matrix load took 69.0 s against 79.7 s and the factoring 14.9 s against 17.0 s, over 1755 against 2100 circuit equations and 43971 against 43949 time points. The cell grew taller, by 129 um, because the follower rows are five times as tall as before.

The replica fault still fails the sign-off. On a patched copy offset_ratio_01 reads 1.74 to 1.81 over the three corners, and LVS finds 21 nfet_01v8 in the layout against 20 in the schematic.

## Runs

`signoff run signoff/tw_det.toml -j 2` ended in SIGNOFF PASS. The device counts come from `signoff extract signoff/tw_det.toml`. The detector figures and times come from `/usr/bin/time -v signoff sim signoff/teawake.toml detector --corner typical --samples 0 -j 1`, and the threshold figures from the same command for the threshold bench at slow, each on the drawing before and after, run side by side on 2026-12-25 beside other work on the machine. The matrix load and factor times are from `rusage all` added to copies of those runs' decks. The settling figures are the bench's rfb_settle_us, and the wiring capacitances are read from the extracted netlists in the run folders.
