# Sink units split for the threshold select

The threshold select splits the detector's five sink units of W 2.2 L 8 into ten units, and the replica's four into nine of the same unit, so that thr can take one or two replica units away. The plan keeps the detector's total sink area and current.

## Failure

The first split used W 1.1 L 8, half the width at the same length. It kept the area, but two such units carry 0.861 of one W 2.2 L 8 unit at typical, 0.814 at slow and 0.905 at fast, at the bench's own vbn. MD's current fell from 0.87 to 0.75 uA at typical and from 0.71 to 0.58 uA at slow. The figures come from operating points of decks built from the detector bench's run deck, on the schematic, run for the design review of the threshold select.

## Cause

W 1.1 falls in another model bin of nfet_01v8 than W 2.2, and the narrow device's threshold is higher, so halving the width more than halves the current.

## Fix

The unit is W 1.2 L 7.33, the same 8.8 um² of gate. Two units carry 1.033, 0.982 and 1.080 of a W 2.2 L 8 unit at typical, slow and fast in the same decks, and the detector bench reads MD's current as 0.90, 0.70 and 1.16 uA at typical, slow and fast (`signoff sim signoff/teawake.toml detector --corner typical,slow,fast`, schematic tw_det, extracted tw_ota, 2026-12-25).

The split does not change the ratio's spread much. Over 100 mismatch samples at slow, the no-field offset at code 01 has a sigma of 0.441 mV with the ten and nine units of W 1.2 L 7.33, against 0.412 mV for the former five and four units of W 2.2 L 8 (`signoff sim signoff/teawake.toml select_offset --corner slow --samples 100`, each on its own tree, schematic). The two sets of samples are not paired, since the sink devices themselves differ, and each figure carries about 7 percent of sampling spread.
