teawake threshold: slow amplitude ramp up and down
* The decisions lag the ramp by the loop's time constant, about 1 mV of vdm at slow on
* these 40 us ramps, so the ramp's ends sit well outside the samples' thresholds at slow.
* A steeper ramp to 55 mV in the same 40 us left 10 of 30 slow samples without a
* crossing on the way down, so the sign-off deck keeps 42 mV.
.param alow=15e-3 ahigh=42e-3
.include threshold_ramp.spice
