# Real-number model

model/teawake.sv is a real-number SystemVerilog model of the macro, one decision per latch clock period. It instantiates rtl/qualifier.sv itself for the logic. The model bench (`signoff sim signoff/teawake.toml model`, tools/model_bench.py) takes every parameter from transistor runs of the same corner, simulates the model's threshold in Icarus, and runs a transistor threshold deck of its own beside it.

## Equations

At decision k, with the carrier peak A at rfin and the chopper phase p alternating from one decision to the next:

| Block | Equation | Parameter from |
| --- | --- | --- |
| detector | d(A) = vdm - vdr, linear in A squared between the staircase's points, d(0) the replica's offset, moved by the code's change of that offset | detector bench staircase, 14 steps from 10 to 70 mV, and each code's no-field offset |
| amplifier | y[k] = y[k-1] + (1 - rho) (d(A) + e_p - y[k-1]) | e_p from the offset bench's mid-phase samples, referred to the input |
| loop | rho = exp(-2 pi f_bw T), T = 2 us | f_bw from the loop bench's closed-loop bandwidth |
| noise | n[k] = rho n[k-1] + sqrt(1 - rho^2) s w[k], w from $dist_normal with a fixed seed | s from .noise at the latch inputs, over the gain |
| latch | dec = G (y[k] + n[k]) > v_trip | G from the offset bench, v_trip from the latch offset bench |
| qualifier | rtl/qualifier.sv on the falling edge of clk, reset by pd | the RTL itself |

The noise is an estimate. model/noise.sp runs .noise from 10 kHz to 100 MHz at the latch inputs, after the latch's input filters, with the detector driving tw_amp and the choppers held in phase c1. The band starts at 10 kHz because chopping moves the amplifier's 1/f noise out of the loop's band, which a static analysis would count in it. The detector's own 1/f noise below 10 kHz is left out too. The StrongARM's own noise is not in the model, since ngspice has no periodic noise analysis. The noise is correlated from one decision to the next through the loop's first-order band, which is how the qualifier sees it.

## Threshold agreement

The threshold is the rise of vdm above its no-field value where the decisions change, as the mean of the up and down ramps and of the two chopper phases. The transistors' figure comes from benches/threshold.sp with its ramp moved so that it is centred on the detector bench's threshold peak. Its half-span in peak squared is 77 percent of the centre, the share of the sign-off deck, so that the crossing falls mid-ramp at every corner and code. The model runs the same ramp in model/threshold_tb.sv and its decisions go through the same function of tools/decisions.py.

The table gives the parameters and the agreement at each corner, from the model bench of the clean-clone sign-off run of ae18c23 on 2026-12-25. The transistor figures are from the extracted tw_ota core with every other block on its schematic, and the model's from Icarus.

| Figure | slow | typical | fast |
| --- | --- | --- | --- |
| replica offset d(0), mV | -5.494 | -5.982 | -6.788 |
| threshold peak from the staircase, mV | 33.04 | 36.18 | 41.30 |
| gain G | 18.53 | 18.65 | 18.73 |
| mid-phase residual, phase c1 and c2, uV | 2.86 and 2.19 | 4.17 and 2.88 | 6.33 and 4.29 |
| closed-loop bandwidth f_bw, with the latch filters, kHz | 29.1 | 38.3 | 50.7 |
| noise at the latch inputs, uV rms | 287 | 335 | 399 |
| noise referred to the amplifier input, uV rms | 15.5 | 18.0 | 21.3 |
| detector noise alone at vdm - vdr, uV rms | 37.8 | 41.4 | 46.1 |
| latch trip point, mV | 0.007 | 0.007 | -0.007 |
| ramp, mV of peak | 15.7 to 44.0 | 17.2 to 48.2 | 19.6 to 55.0 |
| model threshold, mV of vdm | 5.966 | 6.501 | 7.353 |
| transistor threshold, mV of vdm | 5.904 | 6.414 | 7.290 |
| model_threshold_error, mV, against 0.5 | 0.062 | 0.087 | 0.062 |

The transistors' threshold sits 0.41 to 0.50 mV above the size of the replica offset. The model reproduces this, because it takes the rise of vdm and vdm - vdr separately from the staircase and runs the same ramp through the same loop lag.

## A planted fault through the model

tests/faults/replica_units.patch draws one of the replica's six fixed sink units, MKR6, to vss in tw_det's schematic, which the chain simulates, and tests/faults/replica_units_layout.patch draws the same unit's drain on vss in tw_det's layout for the block's own configuration. At code 01 the replica then carries seven tenths of the detector's current, code 10's ratio. The figures here come from the schematic patch. `signoff sim signoff/teawake.toml model detector --corner typical` on a patched copy on 2026-12-25, with the extracted tw_ota and every other block on its schematic, read a replica offset of -9.45 mV against -5.98 mV as built, a threshold peak of 46.3 mV, a model threshold of 10.38 mV and a transistor threshold of 10.20 mV. The threshold moved by about 3.8 mV in both, so the model's figure moves with the fault. The sign-off catches the fault on the detector bench's offset_ratio_01, which read 1.637 against its bar of 1.2 on that patch, while detector_offset_sign read -9.45 mV and would let it pass. With the layout patch, tw_det's own bench reads 1.74 to 1.81 over the three corners, and the extracted cell no longer matches its schematic.

## Threshold codes

The model takes thr as a port. The detector bench prints each code's no-field offset, from operating points, and the model moves d(A) by that offset's change from code 01, so every code shares code 01's staircase. The model bench runs the model and the transistor threshold deck at codes 00, 10 and 11 too, at typical, each on a ramp centred on that code's threshold peak, with the half-span in peak squared at 77 percent of the centre, the sign-off deck's share. The same share now sets code 01's ramp at every corner.

| Code | Threshold peak, mV | Model threshold, mV of vdm | Transistor threshold, mV of vdm | Error, mV |
| --- | --- | --- | --- | --- |
| 00 | 24.80 | 3.005 | 3.091 | -0.087 |
| 01 | 36.18 | 6.501 | 6.414 | 0.087 |
| 10 | 46.06 | 10.273 | 10.491 | -0.218 |
| 11 | 55.51 | 14.499 | 14.825 | -0.326 |

The table comes from the model bench at typical in the clean-clone sign-off run of ae18c23, with the extracted tw_ota and every other block on its schematic, and from the model in Icarus. The error grows at code 11, where the ramp is steepest. There the decisions lie about 1.1 mV of vdm apart on each chopper phase, and the transistor chain, whose detector and latch filter add lag that the model's single pole leaves out, crosses one or two decisions later on both ramps.

## Long records

`make false-wake` runs the model bench at typical for its parameters, then tools/false_wake.py runs, at each threshold code, records of 10^6 decisions (2 s of operation) at field peaks from zero to 95 percent of that code's threshold peak, and detection records of bursts of 50 decisions (100 us) each, after 8 decisions with no field, at 0.85 to 1.4 times the code's peak. It repeats both with the model's noise scaled by 10, 30 and 100. CI runs a short version in the model bench at code 01, with 10^5 decisions at 80 percent of the threshold peak and 50 bursts at 50 mV, and prints short_wakes_at_80_percent and short_detected_50mv.

The figures below come from tools/false_wake.py run on the model parameters at typical of the sign-off run of ae18c23, with 2 x 10^5 decisions a rate record in place of the target's 10^6. Each detection figure is the share of 344 bursts.

| Code | Threshold peak | Detection with the model's noise | Detection with 30 times the noise | Wakes over the records at 0 to 95 percent of the peak |
| --- | --- | --- | --- | --- |
| 00 | 24.8 mV | 0 at 21.1 mV, 0 at 23.6 mV, 0 at 24.8 mV, 1 at 26.0 mV, 1 at 27.3 mV, 1 at 31.0 mV, 1 at 34.7 mV | 0 at 21.1 mV, 0 at 23.6 mV, 0 at 24.8 mV, 0.01744 at 26.0 mV, 0.157 at 27.3 mV, 0.9797 at 31.0 mV, 1 at 34.7 mV | 0 at noise x1, 0 at x10, 0 at x30, 1 at x100 |
| 01 | 36.18 mV | 0 at 30.8 mV, 0 at 34.4 mV, 0 at 36.2 mV, 1 at 38.0 mV, 1 at 39.8 mV, 1 at 45.2 mV, 1 at 50.6 mV | 0 at 30.8 mV, 0 at 34.4 mV, 0 at 36.2 mV, 0.1047 at 38.0 mV, 0.8081 at 39.8 mV, 1 at 45.2 mV, 1 at 50.6 mV | 0 at noise x1, 0 at x10, 0 at x30, 0 at x100 |
| 10 | 46.06 mV | 0 at 39.1 mV, 0 at 43.8 mV, 0 at 46.1 mV, 1 at 48.4 mV, 1 at 50.7 mV, 1 at 57.6 mV, 1 at 64.5 mV | 0 at 39.1 mV, 0 at 43.8 mV, 0 at 46.1 mV, 0.4535 at 48.4 mV, 0.9971 at 50.7 mV, 1 at 57.6 mV, 1 at 64.5 mV | 0 at noise x1, 0 at x10, 0 at x30, 0 at x100 |
| 11 | 55.51 mV | 0 at 47.2 mV, 0 at 52.7 mV, 0 at 55.5 mV, 1 at 58.3 mV, 1 at 61.1 mV, 1 at 69.4 mV, 1 at 77.7 mV | 0 at 47.2 mV, 0 at 52.7 mV, 0 at 55.5 mV, 0.8256 at 58.3 mV, 1 at 61.1 mV, 1 at 69.4 mV, 1 at 77.7 mV | 0 at noise x1, 0 at x10, 0 at x30, 0 at x100 |

With the model's own noise, no record at or below 95 percent of a code's threshold peak gives a wake, so the false-wake rate is under one in 0.4 s at every point measured. A record of 2 x 10^5 decisions cannot bound it lower. Wakes appear only with the noise 100 times larger. The noise referred to the input is about 18 uV against a margin of several mV of vdm at no field. More noise lowers the detection probability near the threshold, because the qualifier needs 32 decisions in a row and one low decision clears it. The plots doc/model_records.png (code 01) and doc/threshold_codes.png show both records.
