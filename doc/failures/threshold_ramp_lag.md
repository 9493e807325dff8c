# Threshold ramps shortened past the loop's lag

The threshold bench's ramps were shortened from 80 us to 40 us each, to bring the CI time down, first with the ramp starting at 20 us and then at 28 us as before. With the ramp at 20 us the nominal run at slow found no change of decision on the up ramp, because the chain at slow still decides above threshold with no field until about 30 us after pd is released. With the ramp at 28 us, 4 of the first 13 mismatch samples at slow found no change on the down ramp. The decisions lag vdm by the loop's time constant, about 4 us at slow, so on the steeper ramp the down crossing of a sample with a low threshold fell below the ramp's low end of 20 mV, where vdm has risen only 2.8 mV.

The ramp now runs from 15 mV to 42 mV at rfin, so the ends sit about 1.5 mV and 10 mV of vdm rise from rest at slow, outside every sample's crossings, and its slope is 0.8 of the failed one. The qualifier's 16 ignored decisions cover the 30 us of settling after release, with little to spare at slow, which the wakeup bench's no-field case holds.

The figures come from `signoff sim signoff/teawake.toml threshold --corner slow` with no mismatch and from the killed sign-off run of 2026-12-24 (samples 3, 8, 10 and 13), both with the extracted core, and their folders were not kept.

The 42 mV top then proved too low at typical and fast, where the threshold sits at 36.4 and 41.6 mV of peak. In `signoff sim signoff/teawake.toml threshold --corner fast --samples 30` 25 of 30 samples found no crossing, and 4 of 30 at typical. A 55 mV top in the same 40 us made the ramp 1.8 times steeper, and in the sign-off run that followed 10 of 30 slow samples found no crossing on the way down. The sign-off deck for slow keeps the 42 mV top, and `make threshold-mismatch` runs typical and fast on a deck with the 55 mV top, which shares the rest of the bench. Those runs, on 2026-12-24, found a crossing in all 60 samples.
