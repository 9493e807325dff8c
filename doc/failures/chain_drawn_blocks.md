# The chain on the drawn blocks

## Failure

With tw_det, tw_latch and tw_bias drawn, their layout keys went into the macro's configuration, so that every bench simulated all four drawn blocks extracted. The clean-clone `.ci/run` of 937a048 on 2026-12-25 ended in SIGNOFF FAIL after 119 minutes of wall time and 428 CPU-minutes of user time, beside a second run for most of that time. Each drawn block's own configuration passed. In the macro's run 61 of 77 rows passed, and these did not.

| Row | Figure on the extracted blocks | Limit | Schematic, tree of 531af77 |
| --- | --- | --- | --- |
| select_reject_11 to select_peak00_high, nine rows | no value, select_chain ran out of time | | met |
| model_agreement and model_agreement_00, _10, _11 at typical | no value, the model bench ran out of time | | 0.057 mV and -0.122 to -0.336 mV |
| clock_latch_current | 589 nA at fast | at most 500 nA | 345 nA |
| latch_decisions | 2 at typical and at fast | 0 | 0 |
| amplifier_bandwidth | 29.1 kHz at slow | 40 to 70 kHz | 29.1 kHz, pending before |

Every other row was met, but that run's offset bench loaded the amplifier with the latch's filters and 20 fF in place of the latch, so its offset rows did not see the latch's kick, which later put offset_residual at 232.8 uV at fast ("Residual offset from the latch's kick"). The ones that moved most against the schematic are below. The sigmas over 30 samples are not paired comparisons, since the extracted netlists list their devices in a new order and so deal every mismatch draw anew.

| Row | Extracted blocks | Schematic |
| --- | --- | --- |
| threshold_sigma, slow, 30 samples | 0.476 mV | 0.582 mV |
| select_sigma_00 to _11, slow, 30 samples | 0.505 to 0.544 mV | 0.486 to 0.492 mV |
| wake | 70.0 us at fast | 68.0 us |
| wakeup | 7.02 us at slow | 9.02 us |
| startup_kick_share | 0.991 at worst | 0.668 at slow |
| latch_resolve | 82.9 ns at slow | 35.4 ns |
| supply_active | 9.03 uA | 8.79 uA |

## Cause

The time goes into the extracted netlists. Magic extracts every finger, and every dummy with all its terminals on one net, as a device of its own, and ngspice carries each as a BSIM4 instance with its body network. The first drawing of tw_det held 197 devices against its schematic's 91, and one threshold run at slow took 621 s against 152 s with only tw_ota extracted, over the same number of time points (34883 and 35007), so each time step cost about four times as much. select_chain, one 390 us run, and the model bench at typical did not finish within their time-outs.

clock_latch_current rises with the latch's extracted wiring, 404 fF in all, which the clock charges at every decision. The latch's decisions at 2 mV are on a knife edge (see "Drawn latch in the chain's latch bench at fast").

## Fix

For this landing the chain simulates tw_ota and tw_bias extracted, and tw_det and tw_latch from their schematics, which lost their estimated wire loads when the blocks were drawn, so that LVS could compare them. Both blocks stay drawn and pass DRC, LVS and their own rows in their own configurations, and the replica fault runs in tw_det's layout there, while the chain's detector bench keeps the same fault as a schematic patch. The second drawings of tw_det (128 devices, "Device count of the extracted tw_det") and tw_latch (attempt 2 of the latch note) cut the device count and the latch's wiring. The item chain_drawn_blocks in signoff/pending holds what is left: fewer extracted devices for every drawn block, the latch's clock current, its decisions at 2 mV, and time-outs that fit the chain runs on extracted blocks.

## Runs

The clean-clone `.ci/run` of 937a048 with an empty HOME, from 09:47 to 11:46 on 2026-12-25, and its report. The schematic figures come from `make schematic-column` on the tree of 531af77 ("Figures on the schematics").
