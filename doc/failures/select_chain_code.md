# Threshold codes in the chain bench

The select_chain bench runs the whole macro at typical with two releases, code 11 and then code 00, each into a field below its threshold peak that later steps above it.

## Failure

The bench's first form followed the plan's two cases only: code 11 woke on a field at 1.2 times its threshold peak, and code 00 gave no above-threshold decision at 0.8 times its own. It passed, but code 01's threshold peak lies below the first field and above the second, so a select that did nothing would have passed too. With the cases reversed as well, code 00 never woke, even at 1.2 times its peak. The deck had taken only thr0 low under pd and left thr1 high, so the second release ran at code 10, whose peak of 46 mV is far above the field.

## Fix

Both thr sources now fall under pd, and each code gets both fields in its own release: 0.8 times its peak from the release, where no decision after the ignored ones may read above, then 1.2 times, where wake must rise within 100 us. A select that did nothing fails one row of each pair, and a deck that set the wrong code would too.

## Runs

`signoff sim signoff/teawake.toml select_chain --corner typical` on 2026-12-25, with tw_det on its schematic and the extracted tw_ota. The first form gave wake 72.0 us after the code 11 burst and no above decision at the wrong code. The reversed form with the deck's fault gave no wake at code 10 after the step.

## Code 00 released into its low field

With both cases in the run, code 00 released into a field at 0.8 times its threshold peak reads above for its first 17 decisions, one more than the qualifier ignores, and then below for as long as the field stays. The first decisions after any release read above, because out and vdr start at vss and out reaches its level below vdr only as the divider's capacitors charge. How long that takes depends on the margin left between the field and the threshold, about 1.1 mV of vdm here against about 5 mV for code 01 and the 15 mV field of the wakeup bench. A burst at the same level that starts after the ignored decisions gives no above decision, and one decision cannot raise wake. The row select_reject_00_release was kept in the run and listed as a miss. With the latch filters at 125 kOhm and the start-up that holds its kick, both landed afterwards, the same release reads above up to its 16th decision, the last that the qualifier ignores, and below from the 17th, so the row is met with no decision to spare and left the pending list. A longer ignored window in the qualifier would give it room, at the cost of two microseconds of wake-up a decision.

`signoff sim signoff/teawake.toml select_chain --corner typical` on 2026-12-25 gave above00_release = 1, above00 = 0, wake00_us = 68.0 and wake11_us = 68.0, with above11 = 0, before those two changes. The clean-clone sign-off run of fde6868 gave above00_release = 0 with the same other figures.
