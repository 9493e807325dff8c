teawake threshold, wide ramp: slow amplitude ramp up and down to 55 mV
* For typical and fast only, through `make threshold-mismatch`. The threshold sits at
* 41.6 mV peak at fast, and the sign-off deck's 42 mV top left 25 of 30 fast samples
* without a crossing.
.param alow=15e-3 ahigh=55e-3
.include threshold_ramp.spice
