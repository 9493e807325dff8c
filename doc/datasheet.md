# teawake datasheet

teawake is a 13.56 MHz wake-up receiver macro in SKY130 for a body-worn sensor patch. It raises wake when a carrier of 50 mV peak at its detector input has been present for 32 decisions in a row, and at none of the three corners does it do so for a carrier of 15 mV (detect bench of the sign-off run of 646460e, extracted tw_ota and tw_bias). The threshold needs no trim. In the sign-off run named under "Electrical characteristics", on the extracted tw_ota and tw_bias, it draws 0.94 nA in power-down and 8.92 uA once released, at typical.

## Design

A loop antenna of Q 20 outside the core drives rfin, the gate of MD, an nfet_01v8_lvt source follower held in weak inversion. The source rises by about A squared over 4 n squared UT with the carrier peak A. A matched replica MR, biased alike but without the carrier, carries N_R tenths of MD's sink current, so the two outputs differ by UT ln(10 / N_R) with no field and cross at the threshold. MD sinks into ten equal units and MR into nine of the same unit, of which the threshold select thr[1:0] leaves N_R = 9 - thr, so code 01 gives the 5:4 ratio that the specification's rows hold at. A removed unit has its gate taken from vbn to vss, and no switch sits in any unit's current path. At code 01 the detector bench of the sign-off run of ae18c23 puts the threshold at 33.0, 36.2 and 41.3 mV of peak at slow, typical and fast, on the extracted tw_ota. The rfb generator sets the gate bias of both and pre-charges rfb after power-down.

A chopped PMOS-input folded-cascode OTA in a gain-of-20 loop amplifies vdm - vdr. The loop's divider tw_fb is a row of 20 res_high_po units of 500 kOhm, 10 MOhm in all, so that it barely loads the single-stage OTA. A 0.6 pF lead capacitor across the upper 19 units cancels the pole that the string makes with the 11.3 pF from fb to vdr, and the loop bench of the sign-off run of ae18c23 gives a loop gain of 13.6 to 16.1 over the three corners, on the extracted tw_ota. Its input chopper moves the offset to 250 kHz, and a demodulating chopper ahead of the unswitched cascodes brings the signal back, so the residual offset follows twice the input spike's area times the chopping frequency. A StrongARM latch behind a 125 kOhm and 2 pF filter on each input samples out against vdr once a clock period, half-way through each chopper phase, and clears itself a few nanoseconds after it has decided. Both of its kicks on out and vdr therefore fall at mid-phase, 1 us from either chopper transition, where the chopping cannot turn them into offset. The filter spreads each kick over a quarter microsecond, and its lag is short enough that the mid-phase sample falls on the filtered ripple's zero crossing. The SystemVerilog qualifier counts its decisions. A weak-inversion beta multiplier with a start-up sense and power-down feeds every block, and tw_clkgen makes the non-overlapping chopper phases and the latch clock from the 500 kHz clock.

The amplifier core tw_ota, the detector tw_det, the latch tw_latch and the bias tw_bias are drawn in Magic with their matched devices in common centroid. The figures of the electrical characteristics come from the extracted tw_ota and tw_bias, with tw_det and tw_latch on their schematics without wire loads and tw_fb and tw_clkgen on their schematics with junction areas and estimated wire loads. The residual offset alone is read with the extracted tw_latch loading the amplifier, clocked by tw_clkgen, with tw_det as the source. With all four drawn blocks extracted the chain ran out of time in two benches and missed the latch's clock current, as the open items say.

## Pins

| Pin | Direction | Function |
| --- | --- | --- |
| vdd | supply | 1.5 to 1.95 V |
| vss | supply | ground and substrate |
| rfin | analog in | detector gate, hot end of the antenna tank |
| rfb | analog out | RF bias, 0.91 to 1.05 V over the corners (detector bench of the sign-off run of ae18c23, extracted tw_ota), cold end of the antenna tank |
| clk | digital in | 500 kHz, 50 percent duty cycle |
| pd | digital in | power-down, active high, asynchronous |
| wake | digital out | high after 32 consecutive above-threshold decisions, cleared by a miss or by pd |
| dec | digital out | latest latch decision, for test |
| thr1, thr0 | digital in | threshold select thr[1:0], static, vdd levels, changed only with pd high; 01 holds the specification's rows |

## Operating sequence

| Time after pd falls | Event |
| --- | --- |
| 0 to 5.2 us | the bias starts, its sense holding the start-up kick until the loop carries about three quarters of its final current, and the qualifier is held in reset while the kick holds |
| 0 to 7.1 us | the rfb generator pre-charges rfb, and vdm and vdr come to their levels |
| 0 to 32 us | the qualifier ignores the first 16 decisions and holds its count at zero |
| from 32 us | each decision counts, and wake rises on the 32nd above-threshold decision in a row |

The times in the table come from the sign-off run of ae18c23 on the extracted tw_ota, before the other blocks were drawn. The bias settles within 10 percent in 2.7 to 5.2 us over the corners (startup bench), and its lowest current after the kick is 0.72 to 0.99 of its final value, 0.60 at worst over 30 samples at slow. rfb, vdm and vdr come within 5 mV of their levels in 5.5 to 7.1 us (detector bench). With a 50 mV burst present at release, the decisions are all correct from 5.0 to 9.0 us after pd falls over the corners, against the 40 us limit (wakeup bench). With no field or a 15 mV field, no decision after the ignored ones reads above the threshold and wake stays low. A burst that starts after the ignored decisions raises wake 68.0 us after its start, and the 32nd decision falls at 67.0 us (detect bench). thr may change only while pd is high.

### Power-up

tw_bias drives the qualifier's reset while pd is high or while its start-up kick holds, so the macro resets itself while vdd rises, even with pd held low. With the supply ramped from 0 V in 20 us, pd low and no field, the reset falls 14.7 to 20.4 us after the ramp begins over the corners, wake stays low and is never unknown once the supply has passed 0.5 V, and no decision after the ignored ones reads above the threshold up to 200 us (powerup bench of the sign-off run). In the model and in Icarus the qualifier's flip-flops start unknown until that reset.

## Threshold select

thr[1:0] sets how many of the replica's nine sink units carry current, N_R = 9 - thr, against the detector's ten. The no-field offset is then UT ln(10 / N_R), and the threshold peak rises with the code. Code 01 is the 5:4 ratio at which every row of the specification holds. Code 00 is the sensitive setting and code 11 the deaf one. thr is static, at vdd levels, and may change only while pd is high.

| thr[1:0] | N_D : N_R | Threshold peak, slow / typical / fast | Threshold rise at slow | Sigma at slow, 30 samples | Margin to the next code at slow |
| --- | --- | --- | --- | --- | --- |
| 00 | 10 : 9 | 22.7 / 24.8 / 28.2 mV | 2.88 mV | 0.478 mV | 6.5 sigma |
| 01 | 10 : 8 | 33.0 / 36.2 / 41.3 mV | 5.98 mV | 0.480 mV | 7.5 sigma |
| 10 | 10 : 7 | 42.0 / 46.1 / 52.7 mV | 9.42 mV | 0.457 mV | 8.3 sigma |
| 11 | 10 : 6 | 50.6 / 55.5 / 63.5 mV | 13.33 mV | 0.467 mV | |

The peaks and rises come from the detector bench of the sign-off run of ae18c23 at each corner, with only tw_ota extracted, whose 5:4 staircase is shifted by each code's change of no-field offset. Each peak sits 20.5 percent above the one below at every corner (row code_step, at least 15 percent), and each offset reads 1.00 to 1.06 times UT ln(10 / N_R) (rows offset_ratio_00 to offset_ratio_11). The sigma is that of each code's no-field offset in mV of vdm over 30 mismatch samples at slow (select_offset bench, rows select_sigma_00 to select_sigma_11, at most 0.8 mV), and the margin to the next code is the difference of the two rises over the larger sigma. These figures come from the sign-off run named under "Electrical characteristics", with tw_det on its schematic. In the chain at typical, code 11 gives no above-threshold decision at 0.8 times its peak and wakes 68.0 us after the field steps to 1.2 times, and code 00 does the same at its own peak (select_chain bench). Released straight into 0.8 times its peak, code 00 reads above up to its 16th decision, the last that the qualifier ignores, and below from the 17th, so that case has no decision to spare.

![Detection probability against carrier peak for the four codes, from the model](threshold_codes.png)

Detection probability for bursts of 100 us against the carrier peak at each code, from the model's long records at typical with its own noise and with the noise scaled by 30. At each code the model detects every burst from 1.05 times its threshold peak with its own noise, and none at the peak itself, where the transistors' threshold sits about 0.4 mV of vdm above the replica's offset. The records come from tools/false_wake.py, the script behind `make false-wake`, run on the model parameters of the sign-off run of ae18c23 with 2 x 10^5 decisions a rate record in place of the target's 10^6, and the figures are the model's.

## Electrical characteristics

The figures are the worst over the corners that each row covers, from the sign-off run `signoff run signoff/teawake.toml -j 8` in CI on a clean clone of 646460e on 2026-12-25, with thr at 01. "Extracted tw_ota and tw_bias" means those two extracted with the other blocks on their schematics. The Schematic column is the same row with every block on its schematic and its estimated wire loads, from `make schematic-column` on the tree of 531af77 ("Figures on the schematics"). The offset bench then drove the amplifier from ideal sources and loaded it with the latch's filters alone, so the Schematic cell of offset_residual comes from that older bench. The project's own rows, such as the amplifier's closed-loop gain and the threshold select's rows, are in the README's results. The operating sequence, the threshold select table and the plots below still come from the sign-off run of ae18c23, with only tw_ota extracted, and say so.

| Row | Limit | Figure | Corner | Schematic | Source | Run | Status |
| --- | --- | --- | --- | --- | --- | --- | --- |
| wake_typical | at most 100 us | 68.0 us | typical | 68.0 us | extracted tw_ota and tw_bias | sign-off run, bench detect | met |
| wake | at most 100 us | 70.0 us | fast (68.0 to 70.0) | 68.0 us | extracted tw_ota and tw_bias | sign-off run, bench detect | met |
| detect_50mv | at most 100 us | 69.0 us | fast (67.0 to 69.0) | 67.0 us | extracted tw_ota and tw_bias | sign-off run, bench detect | met |
| reject_15mv | at most 0 | 0 | typical | 0 | extracted tw_ota and tw_bias | sign-off run, bench detect | met |
| detect_50mv_1v4 (stretch) | at most 100 us | 69.0 us | slow vdd=1.4 (67.0 to 69.0) | 69.0 us | extracted tw_ota and tw_bias | sign-off run, bench detect | met |
| reject_15mv_1v4 (stretch) | at most 0 | 0 | typical vdd=1.4 | 0 | extracted tw_ota and tw_bias | sign-off run, bench detect | met |
| threshold_sigma | at most 1.0 mV | 0.542 mV | slow, 30 samples | 0.582 mV | extracted tw_ota and tw_bias | sign-off run, bench threshold | met |
| threshold_sigma_stretch (stretch) | at most 0.6 mV | 0.542 mV | slow, 30 samples | 0.582 mV | extracted tw_ota and tw_bias | sign-off run, bench threshold | met |
| offset_residual | within 200 uV | -113.4 to 65.0 uV | slow, 30 samples | -60.5 to 58.2 uV | extracted tw_ota, tw_bias and tw_latch | sign-off run, bench offset | met |
| residual_law | 0.5 to 2.0 | 1.17 | fast (1.17 to 1.19) | 1.13 at slow | extracted tw_ota and tw_bias | sign-off run, bench law | met |
| noise_500k | at most 60 nV/rtHz | 50.5 nV/rtHz | slow (47.7 to 50.5) | 49.8 nV/rtHz | extracted tw_ota and tw_bias, estimate from .noise | sign-off run, bench noise | met |
| stability | at least 60 deg | 96.9 deg | slow (96.9 to 97.7) | 97.1 deg | extracted tw_ota and tw_bias | sign-off run, bench loop | met |
| startup_pd | at most 10 us | 4.07 us | slow (2.67 to 4.07) | 4.62 us | extracted tw_ota and tw_bias | sign-off run, bench startup | met |
| startup_ramp | at most 10 us | 0 us | typical | 0 us | extracted tw_ota and tw_bias | sign-off run, bench startup | met |
| wakeup | at most 40 us | 8.98 us | slow (5.02 to 8.98) | 9.02 us | extracted tw_ota and tw_bias | sign-off run, bench wakeup | met |
| supply_active | at most 12 uA | 8.92 uA | typical | 8.79 uA | extracted tw_ota and tw_bias | sign-off run, bench supply | met |
| supply_pd | at most 50 nA | 0.94 nA | typical | 0.934 nA | extracted tw_ota and tw_bias | sign-off run, bench supply | met |
| model_agreement | at most 0.5 mV | 0.0506 mV | typical (-0.262 to 0.0506) | 0.0573 mV | model against extracted tw_ota and tw_bias | sign-off run, bench model | met |
| logic_bench | 0 failures | 0 | typical | 0 | model in Icarus | sign-off run, bench qualifier | met |
| logic_reset | 0 unknowns | 0 | typical | 0 | Icarus | sign-off run, bench qualifier | met |
| flow_violations | 0 | 0 | typical | 0 | OpenROAD flow | sign-off run, bench flow | met |
| flow_setup | at least 0 ns | 495.9 ns | typical | 495.9 ns | OpenROAD flow | sign-off run, bench flow | met |
| flow_hold | at least 0 ns | 0.203 ns | typical | 0.203 ns | OpenROAD flow | sign-off run, bench flow | met |

## Noise

The input noise at 500 kHz is an estimate from .noise with the choppers held in one phase, since ngspice has no periodic noise analysis and its devices are silent in transient. The noise bench drives vdm directly and keeps the replica's source impedance noiseless, so the figure is the amplifier's and the divider's. The model adds the detector's own noise from a separate .noise run, as "Real-number model" describes.

## Schematics

The leaf cells are drawn with the rails at top and bottom and the signal from left to right. The figures are generated by tools/schematic_figures.py from xschem/CELL.sch (`make figures`), and the sheets of tw_ota, tw_fb and tw_det are themselves generated by the scripts in xschem/ named on each sheet.

![tw_det schematic](schematic_tw_det.png)

tw_det, the detector MD with its ten sink units, the replica MR with nine and the threshold select's switches, and the rfb generator.

![tw_ota schematic](schematic_tw_ota.png)

tw_ota, the chopped folded-cascode OTA with its input chopper, mirror chopper and demodulating chopper.

![tw_fb schematic](schematic_tw_fb.png)

tw_fb, the 20-unit divider with its lead capacitor.

![tw_latch schematic](schematic_tw_latch.png)

tw_latch, the PMOS-input StrongARM latch with its self-timed tail and reset, the keeper that holds done until lclk falls, and its NMOS-set hold latch.

![tw_bias schematic](schematic_tw_bias.png)

tw_bias, the weak-inversion beta multiplier with its start-up sense and power-down switches.

![tw_clkgen schematic](schematic_tw_clkgen.png)

tw_clkgen, the power-down gate, the divider by two, the non-overlap of c1 and c2 and the latch clock.

## Curves

![Detector rise against carrier peak at the three corners, with the threshold](detector_rise.png)

The rise of vdm against the carrier peak at rfin, from the detector bench's staircase at each corner, with each corner's threshold rise dashed. The dotted lines mark the 15 mV and 50 mV peaks. The figures come from the detector bench of the sign-off run of ae18c23, on the extracted core, at code 01.

![Residual offset against chopping frequency](residual_law.png)

The residual offset referred to the input at four chopping frequencies, as built and with a spike of known size injected at the amplifier's input through the detector's source impedance. The dashed lines are 2 V_inj T_0 f_ch with V_inj and T_0 measured in the same run, the law bench of the sign-off run of ae18c23, on the extracted core.

![Wake-up waveform](wakeup.png)

pd, vdm - vdr, dec and wake in the detect bench at typical, with a 15 mV burst from 40 to 140 us and a 50 mV burst from 148 us, from the same run, on the extracted core.

![Detection probability and false-wake rate from the model](model_records.png)

Detection probability for bursts of 100 us and false wakes per hour against the carrier peak at code 01, from the model's long records at typical, with its noise scaled by 1, 10, 30 and 100. The records come from tools/false_wake.py, the script behind `make false-wake`, run on the model parameters of the sign-off run of ae18c23 with 2 x 10^5 decisions a rate record in place of the target's 10^6, and the figures are the model's.

## Layout

The four drawn blocks, from KLayout, drawn by tools/layout_picture.py from the GDS that each block's script in layout/ writes. Implants and markers are hidden.

| Block | Size | Matched arrays |
| --- | --- | --- |
| tw_ota | 20667 um2 | input pair ABBA over BAAB, sources and sinks in common centroid with dummies |
| tw_det | 50650 um2 | MD and MR ABBA over BAAB in single fingers with dummies, nineteen sink units in a 3 by 7 array centred on the thr0 unit, CD and CR as a 4 by 4 checkerboard of MIM units, the rfb generator's resistor strings interleaved |
| tw_latch | 3105 um2 | input pair ABBA over BAAB with the upper row drawn upside down, both cross-coupled pairs ABBA with dummies, kit cells for the clock gates and the hold stage, the reset delay's resistor under their tracks |
| tw_bias | 7270 um2 | the K = 4 array with MN1 at its centre and dummies at the ends, the vbp mirror row with dummies, the degeneration bars with dummy bars |

![tw_ota layout](tw_ota_layout.png)

![tw_det layout](tw_det_layout.png)

![tw_latch layout](tw_latch_layout.png)

![tw_bias layout](tw_bias_layout.png)

## Open items

These items are open. They are listed in signoff/pending, which CI prints, and the sign-off ends in SIGNOFF OPEN until they close.

| Item | Best figure | Limit | Reason |
| --- | --- | --- | --- |
| amplifier_bandwidth (project row) | 29.1 kHz at slow, 38.2 kHz at typical, 50.7 kHz at fast | 40 to 70 kHz | the latch's input filters load out, which the loop bench left out until now. Detection still takes 67 to 69 us and the mid-phase samples are met |
| threshold_mismatch | 7.7 sigma of margin at 50 mV against 14.4 at 15 mV, within the fast corner, before the threshold select | balanced margins | the threshold UT ln 1.25 rises with temperature while the rise at a given field falls, and a ratio of equal units cannot move one corner alone |
| the chain on every drawn block | SIGNOFF FAIL with all four extracted, 428 CPU-minutes | every row met on the extracted blocks | select_chain and the model bench ran out of time, clock_latch_current read 589 nA at fast against 500 nA, and latch_decisions 2 at typical and fast |
| latch decisions on the drawn latch | 0 wrong decisions at every corner in a hand-run copy of the latch bench, 1 at fast with the second drawing | 0 | the sign-off runs the latch bench on the schematic, and only the offset bench carries the drawn latch |
| review of the drawn blocks | four findings open | | the latch's trip point at vdr's level has no bench yet, tw_bias's mirror pair has no common centroid, tw_det's sink rows have unequal pitch, and vdr carries 49 fF more wiring than vdm |
| crossings and threshold margins on the drawn blocks | not run | | the CPU of the session went to the clean-clone runs |
| CPU of the sign-off run | 303 CPU-minutes | 180 CPU-minutes | the offset bench's 93 runs on the drawn latch and the threshold bench's 30 chain runs hold the largest shares, and with every drawn block extracted the run took 428 CPU-minutes |
