# Residual offset slope from the demodulator's dead time

tw_ota has three choppers: the input chopper, the demodulator between the folding nodes and the unswitched NMOS cascodes, and the top source chopper ahead of the PMOS cascodes. All three used to break before they make on the clock generator's 20 ns dead time. With nothing injected, the law bench's residual offset fell with chopping frequency by -7.2, -11.5 and -14.5 uV/MHz at slow, typical and fast on the extracted core, against the row law_own_slope's 10 uV/MHz.

## Cause

In the dead time the demodulator left both folding nodes open. The sinks kept pulling 1 uA more than the input pair gave, so each folding node fell 77 mV in 20 ns, the cascode sources rose 63 mV, vbnc was kicked up 47 mV through the cascodes' gate capacitance, and the diode node fell 26 mV. At 1 MHz these nodes were still recovering 200 ns later. Since the diode side carries the mirror and the output side does not, the two sides recovered unequally, and the charge that was left over reached the output with the same sign at every transition. The reference paper relies on the same thing when it keeps the voltage swings at the cascode sources low (Sanduleanu, Nauta and Wallinga, "Low-power low-voltage chopped transconductance amplifier for noise and offset reduction", section 2).

Hand-run copies of the law deck, with the four nothing-injected transients only, changed one suspect at a time. The first row reproduces the sign-off figures. "Charge-free" means that a chopper's transistors and dummies were swapped for ideal switches of 2 kOhm, which removed their channel charge and overlap capacitance but kept the dead time. These were diagnostic decks only.

| Case | Typical (uV/MHz) | Fast (uV/MHz) |
| --- | --- | --- |
| Extracted core as drawn | -11.5 | -14.5 |
| Schematic core | -12.4 | -21.0 |
| Input at 475 kOhm, equal to the divider at inn | -18.2 | -25.4 |
| Top source chopper held in phase c1 | -14.9 | -14.2 |
| Top source chopper charge-free | -9.2 | -10.5 |
| Input chopper charge-free | -11.5 | -10.8 |
| Demodulator charge-free | -9.6 | -12.3 |
| All three choppers charge-free | -6.6 | -9.0 |
| Demodulator make before break | -1.1 | 4.2 |
| Demodulator dead time 6, 20, 60 ns, on its own clocks | -4.7, -10.1, -248 | not run |
| Top source chopper make before break | -29.7 | -26.9 |
| Both make before break | -3.7 | -1.3 |

Removing the charge of every switch left about half of the slope, and equal source impedances made it worse, so neither the input chopper's charge nor the unequal impedances of vdm and vdr is the cause. The input-impedance case showed that 10 to 14 aC a cycle moves from inp to inn through the pair's gates, which the divider's 475 kOhm turns into about 5 uV/MHz. This transfer goes away with the demodulator made before break, so it comes from the same transients at the folding nodes, most likely through the pair's gate-drain capacitance. Putting the inputs at 575, 593 and 600 mV, against 586 mV from the detector, gave -7.7, -13.9 and -18.1 uV/MHz at typical. The slope does not vanish where out meets the diode node at 593 mV, so unequal cascode drains, the cause in an earlier chain, are not the cause here. The first attempt had found that the demodulator's dead time moves the output offset by under 5 uV, and cleared it. That does not hold here. With the demodulator on clocks of its own and the other two choppers left on the 20 ns dead time, the slope at typical reads -4.7, -10.1 and -248 uV/MHz for a demodulator dead time of 6, 20 and 60 ns, and at 250 kHz the residual moves from 2.7 to -46 uV at the input.

The table's figures come from ngspice runs of hand-edited copies of the law deck in build/scratch/law, on the extracted core of the drawn tw_ota before the fix (the schematic row on build/xschem/tw_ota.spice), on 2026-12-24.

## Attempts

| Attempt | Change | Slow | Typical | Fast | Kept |
| --- | --- | --- | --- | --- | --- |
| Before | all three break before make | -7.24 | -11.48 | -14.45 | |
| 1 | demodulator make before break | -0.31 | -0.97 | 4.44 | yes |
| 2 | demodulator and top source chopper make before break | -2.68 | -3.48 | -1.58 | no |

Both attempts swap gate nets only, so each switch takes the other phase's complement and conducts in its own phase and in both dead times. The demodulator's MDM1 and MDM2 moved from c1 to c2b, and MDM3 and MDM4 from c2 to c1b. Attempt 2 also moved the top source chopper's MMC1 and MMC2 from c1b to c2, and MMC3 and MMC4 from c2b to c1. With the choppers held, as in the loop, noise and gain benches, every switch is in the same state as before.

Attempt 2 gave the smaller worst-case slope, but with mismatch it raised offset_residual to -72.6 to 86.1 uV at typical and -101.0 to 119.5 uV at slow, against -51.8 to 62.6 uV and -77.9 to 91.6 uV for attempt 1. It shorts the two top sources' drains and the two PMOS cascode sources together in every dead time, probably where their mismatch is not chopped. Attempt 1 is kept.

| Row | Limit | Slow | Typical | Fast |
| --- | --- | --- | --- | --- |
| law_own_slope | within 10 uV/MHz | -0.31 | -0.97 | 4.44 |
| residual_law | 0.5 to 2.0 | 1.165 | 1.188 | 1.162 |
| offset_residual, 30 samples | within 200 uV | -77.9 to 91.6 | -51.8 to 62.6 | -43.2 to 56.9 |
| amplifier_gain | 18 to 22 | 18.53 | 18.65 | 18.73 |
| amplifier_bandwidth | 40 to 70 kHz | 40.4 | 52.8 | 69.3 |
| stability | at least 60 deg | 98.0 | 98.5 | 99.0 |
| stability_mismatch, 5 samples | at least 60 deg | 97.9 | 98.3 | 98.9 |
| noise_500k | at most 60 nV/rtHz | 51.2 | 48.6 | 48.3 |

In the hand-run deck at typical with the demodulator made before break, the folding nodes move by at most 7 mV at a transition instead of 77 mV, and vbnc by 5 mV instead of 47 mV. The diode node still falls 12 mV, because the top source chopper still breaks before it makes.

The rows offset_sampled_c1 and offset_sampled_c2 missed before this change and still miss, at about the same figures. With the kept change they read -218.6 to 215.7 uV and -234.0 to 259.0 uV at typical, -179.1 to 181.7 uV and -206.1 to 229.3 uV at slow, and -245.7 to 242.7 uV and -253.2 to 285.3 uV at fast. The project's results table gave -248 to 239 uV and -251 to 278 uV at fast before.

The attempts' figures come from `signoff sim signoff/teawake.toml law --corner CORNER`, and for the kept change also `offset --samples 30 -j 2`, `loop` (fast with `--samples 5 -j 2`) and `noise`, all on the extracted core on 2026-12-24. `signoff run signoff/tw_ota.toml` passes with the kept change.
