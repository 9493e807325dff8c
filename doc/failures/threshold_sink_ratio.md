# Threshold sigma set by the sink ratio

The threshold budget in the plan gives the 5:4 sink ratio 0.09 mV of the threshold's sigma. The sign-off run of 2026-12-24 read a threshold sigma of 0.73 mV at slow over 30 samples, against the 0.6 mV stretch row, and the sink units of W 1.6 L 4 were the largest part of it.

## Cause

Each sink unit of 6.4 um² carries about 200 nA in moderate inversion, where its gm over I is near 18 per volt. Its threshold mismatch of about 2 mV therefore moves its current by a few percent, and the source of the follower moves by UT times that fraction. The detector bench's no-carrier offset, which holds the sinks and the MD and MR pair but not the amplifier or latch, read 0.576 mV sigma over 30 samples at slow. Most of that is the sinks, since the pair of 441 um² each adds about 0.2 mV.

## Attempts

Each row below comes from `signoff sim signoff/teawake.toml detector --corner slow --samples 30 -j 3` on the schematic of tw_det, with the extracted tw_ota, on 2026-12-24. The current is the detector sink's with no mismatch, and the settling time is that of rfb after pd is released.

| Sink unit | Gate area | Offset sigma, mV | Detector sink current, uA | rfb settling, us | Kept |
| --- | --- | --- | --- | --- | --- |
| W 1.6 L 4 | 6.4 um² | 0.576 | 0.751 | 8.84 | before |
| W 3.2 L 8 | 25.6 um² | 0.366 | 1.108 | 7.50 | no |
| W 2.2 L 8 | 17.6 um² | 0.386 | 0.711 | 8.21 | yes |
| W 3.1 L 12 | 37.2 um² | 0.336 | 0.726 | 11.55 | no |

At equal W/L the longer unit carries 48 percent more current than the W 2 L 4 bias diode would give it, so W/L is set to keep the unit near 200 nA. The W 3.1 L 12 unit gains only 0.05 mV over W 2.2 L 8 and puts 2.6 pF of gate on vbn, which slows rfb's settling at slow by 2.7 us, time that comes out of the 16 decisions that the qualifier ignores after release.

## Fix

The sink units are W 2.2 L 8. `signoff sim signoff/teawake.toml threshold --corner slow`, with its row's 30 samples, on the same day, then read a threshold sigma of 0.570 mV, which meets the 0.6 mV stretch row, and `wakeup --corner slow` still read 9.02 us. The sign-off run's figures are in the README's results table.
