# Crossings

The sign-off corners put slow transistors with cold, low supply and high passives, and fast transistors with hot, high supply and low passives. The crossings below pair the extremes the other way, so that a block which only works where its weaknesses cancel shows up. `make crossings` runs each block's shortest bench once at each of them with no mismatch, outside CI, and the slow corner is run beside them for reference.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
| --- | --- | --- | --- | --- |
| slow | ss | 1.5 V | 0 C | high |
| fast_low_supply | ff | 1.5 V | 70 C | low |
| slow_high_supply | ss | 1.95 V | 0 C | high |
| slow_low_passives | ss | 1.5 V | 0 C | low |
| fast_high_passives | ff | 1.95 V | 70 C | high |

The figures come from `make crossings` on the tree of fa698f2 on 2026-12-25, on the schematic of every block except tw_ota, which is its extracted core. They predate the drawn tw_det, tw_latch and tw_bias, and `make crossings` has not run on those extracted blocks yet, which signoff/pending lists. Each figure is the row's own, and its limit is that of the row in the sign-off configuration.

## Results

| Row | Limit | slow | fast_low_supply | slow_high_supply | slow_low_passives | fast_high_passives |
| --- | --- | --- | --- | --- | --- | --- |
| startup_pd | at most 10 us | 5.28 | 3.42 | 3.32 | 4.83 | 2.68 |
| startup_ramp | at most 10 us | 0.69 | 0 | 0 | 0 | 0 |
| detector_clears_50mv | at least 0 mV | 7.03 | 3.29 | 7.09 | 6.34 | 3.84 |
| detector_rejects_15mv | at least 0 mV | 4.71 | 6.31 | 4.70 | 4.87 | 6.19 |
| detector_offset_sign | -12 to 0 mV | -5.52 | -6.70 | -5.51 | -5.56 | -6.67 |
| amplifier_gain | 18 to 22 | 18.53 | 18.66 | 18.62 | 18.51 | 18.74 |
| amplifier_gain_low | 18 to 22 | 18.52 | 18.56 | 18.61 | 18.49 | 18.67 |
| amplifier_gain_high | 18 to 22 | 18.53 | 18.67 | 18.62 | 18.51 | 18.75 |
| amplifier_bandwidth | 40 to 70 kHz | 40.4 | 66.6 | 42.6 | 66.7 | 42.1 |
| fb_pole | at least -3 dB | -0.33 | -0.25 | -0.33 | -0.26 | -0.30 |
| stability | at least 60 deg | 98.0 | 98.8 | 98.2 | 98.7 | 98.2 |
| latch_decisions | at most 0 errors | 0 | 0 | 0 | 0 | 0 |
| latch_hold | at most 0 errors | 0 | 0 | 0 | 0 | 0 |
| latch_resolve | at most 100 ns | 35.4 | 28.3 | 13.1 | 35.5 | 14.5 |
| clock_dead_min | at least 10 ns | 22.0 | 16.4 | 23.7 | 18.2 | 21.9 |
| clock_dead_max | at most 30 ns | 23.4 | 16.6 | 24.0 | 19.4 | 22.0 |
| clock_dead_min_1v4 (stretch) | at least 10 ns | 0.11 | 16.2 | 0.11 | 0.11 | 19.9 |
| clock_dead_max_1v4 (stretch) | at most 30 ns | 173 | 16.5 | 173 | 171 | 20.1 |
| clock_delay_current | at most 50 nA | 10.1 | 13.6 | 18.2 | 10.2 | 24.5 |
| clock_latch_current | at most 500 nA | 191 | 217 | 258 | 191 | 344 |

The offset rows need mismatch samples and are not run here.

## Failures

In an earlier run the latch failed at 1.95 V with slow transistors and with fast transistors and high passives. In each case one of the nine decisions was lost, and latch_resolve read the 2 us to the next decision. The sign-off corners at 1.8 and 1.95 V failed in the same way, and the design failure note "Latch offset and decisions at 1.8 V and above" gives the cause and the fix. The latch now meets every row at every crossing.

The latch and clock generator drew 597 and 810 nA against 500 nA at slow_high_supply and fast_high_passives before the third attempt of the design failure note "Clock generator and latch above their current line", which is kept. They now draw 258 and 344 nA there.

The 1.4 V dead time fails at slow, slow_high_supply and slow_low_passives as it does at the sign-off corner, because tw_bias takes about 27 us to settle with slow transistors at 1.4 V. It is the pending item clock_dead_time_1v4.

Every other block meets every row at every crossing. The amplifier's bandwidth spreads from 40.4 kHz with high resistors to 66.7 kHz with low ones, and the supply and temperature move it little, because the bias current follows the bias resistor and the loop's capacitors are MIM.
