# teawake

teawake is a 13.56 MHz wake-up receiver macro in SKY130 for a body-worn sensor patch. A loop antenna outside the core drives a weak-inversion envelope detector, whose output is compared with a matched replica that carries eight tenths of the detector's current at the default threshold code, and six to nine tenths at the others (pins thr1 and thr0). A chopped PMOS-input amplifier in a gain-of-20 loop brings the difference up to a StrongARM latch, and a SystemVerilog burst qualifier raises wake after 32 consecutive above-threshold decisions. A beta-multiplier bias with start-up and power-down feeds every block. The threshold is set by the replica's current ratio, so it needs no trim and no reference voltage.

```
 loop antenna, Q 20                 tw_det                  tw_amp                  tw_latch          qualifier
 (bench)            rfin   +----------------------+ vdm  +------------------+ out  +-------------+ dec +-------------+
   +--L--R--EMF--+-------->| MD follower, 10 sinks |----->| tw_ota, chopped  |----->| StrongARM   |---->| 32 in a row | wake
   |             |  rfb    | MR replica, 9 sinks  | vdr  | tw_fb, 20 units  |      | SR hold     |     | any miss    |---->
   +----Ctune----+-------->| rfb gen., thr select |--+-->|                  |  +-->|             |     | clears      |
                           +----------------------+  |   +------------------+  |   +-------------+     +-------------+
                                                     +-------------------------+
   tw_bias: beta multiplier, start-up, pd, reset  tw_clkgen: pd gate, divide by two, non-overlap c1 c2, lclk, pdb
```

The leaf cells are xschem schematics in xschem/, netlisted by the build. The levels above them are hand-written SPICE (spice/tw_amp.spice and the top cell spice/teawake.spice), and the qualifier is rtl/qualifier.sv, which the chain decks run through ngspice's d_cosim and Icarus Verilog.

## Results

Four blocks are drawn in Magic: tw_ota, tw_det, tw_latch and tw_bias, each by one script in layout/ that shares the helpers of layout/draw.tcl, and each passes DRC, LVS and a row of its own in its own configuration. The chain's benches simulate the extracted tw_ota and tw_bias. tw_det and tw_latch are simulated from their schematics, which lost their estimated wire loads when the blocks were drawn, because with all four blocks extracted the clean-clone run took 428 CPU-minutes, two benches ran out of time and the latch's clock current was missed ("The chain on the drawn blocks" gives that run's figures). tw_fb and tw_clkgen are simulated from their schematics with estimated wire loads. The offset bench alone loads the amplifier with the extracted tw_latch, as drawn and clocked by tw_clkgen, behind its input filters, with tw_det as the source, as the top cell wires them. The model_agreement rows compare the real-number model with the transistors, and the logic and flow rows come from Icarus Verilog and the OpenROAD flow. Rows of the specification that are not met, and parts that are not built, are listed in signoff/pending, which CI prints. Every row of the specification is measured with the threshold select at code 01.

The sign-off run is `signoff run signoff/teawake.toml -j 8` in `.ci/run` on a clean clone of 646460e on 2026-12-25, and the Run column names its bench. It ends in SIGNOFF OPEN with exit status 0. The figure is the worst over the corners that the row covers, and the corner is where it fell. The Schematic column gives the same row's worst figure with every block on its schematic and its estimated wire loads, from `make schematic-column` on the tree of 531af77, just before the blocks were drawn ("Figures on the schematics"). The offset bench then drove the amplifier from ideal sources through the detector's source impedances and loaded it with the latch's filters alone, so the Schematic cells of its rows come from that older bench. What the layout of all four blocks cost is in "The chain on the drawn blocks". Threshold margins at typical and fast, outside CI, are in "Threshold mismatch at typical and fast", with the threshold's sigma split by block, and the blocks' figures at the crossings of the ranges are in "Crossings". Both name the tree they ran on.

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

The project adds rows of its own for the design reviews' findings, the blocks' targets and the threshold select. They come from the same run.

| Row | Limit | Figure | Corner | Schematic | Source | Status |
| --- | --- | --- | --- | --- | --- | --- |
| amplifier_gain | 18 to 22 | 18.5 | slow (18.5 to 18.7) | 18.5 | extracted tw_ota and tw_bias | met |
| amplifier_gain_low, amplifier_gain_high | 18 to 22 | 18.5 to 18.7 | slow | 18.5 to 18.7 | extracted tw_ota and tw_bias | met |
| amplifier_bandwidth | 40 to 70 kHz | 29.1 kHz | slow (29.1 to 50.7) | 29.1 kHz | extracted tw_ota and tw_bias | missed |
| fb_pole | at least -3 dB | -0.32 dB | slow (-0.32 to -0.241) | -0.32 dB | extracted tw_ota and tw_bias | met |
| stability_mismatch | at least 60 deg | 97.6 to 97.9 deg | fast, worst sample | 97.9 to 98.1 deg | extracted tw_ota and tw_bias | met |
| startup_pd_mismatch | at most 10 us | 3.83 to 4.42 us | slow, worst sample | 4.36 to 5.21 us | extracted tw_ota and tw_bias | met |
| startup_kick_share | at least 0.5 | 0.991 | fast (0.991 to 0.993) | 0.668 at slow | extracted tw_ota and tw_bias | met |
| startup_kick_share_mismatch | at least 0.5 | 0.991 to 1 | slow, worst sample | 0.619 to 0.838 | extracted tw_ota and tw_bias | met |
| offset_sampled_c1 | within 200 uV | -172.5 to 123.9 uV | slow, 30 samples | -116.3 to 107.0 uV | extracted tw_ota, tw_bias and tw_latch | met |
| offset_sampled_c2 | within 200 uV | -110.0 to 95.0 uV | slow, 30 samples | -98.4 to 104.3 uV | extracted tw_ota, tw_bias and tw_latch | met |
| law_own_slope | within 10 uV/MHz | 3.04 uV/MHz | fast (-1.43 to 3.04) | 0.988 uV/MHz | extracted tw_ota and tw_bias | met |
| detector_clears_50mv | at least 0 mV | 3.23 mV | fast (3.23 to 7.07) | 3.2 mV | schematic of tw_det, extracted tw_bias | met |
| detector_rejects_15mv | at least 0 mV | 4.71 mV | slow (4.71 to 6.34) | 4.72 mV | schematic of tw_det, extracted tw_bias | met |
| detector_offset_sign | -12 to 0 mV | -6.79 mV | fast (-6.79 to -5.48) | -6.79 mV | schematic of tw_det, extracted tw_bias | met |
| code_step | at least 1.15 | 1.2 | fast (1.2 to 1.21) | 1.2 | schematic of tw_det, extracted tw_bias | met |
| offset_ratio_00, _01, _10, _11 | 0.9 to 1.2 | 1 to 1.06 | fast | 1 to 1.06 | schematic of tw_det, extracted tw_bias | met |
| select_sigma_00, _01, _10, _11 | at most 0.8 mV | 0.453 to 0.47 mV | slow, 30 samples | 0.486 to 0.492 mV | schematic of tw_det, extracted tw_bias | met |
| select_reject_11, select_reject_00, select_reject_00_release | at most 0 | 0 | typical | 0 | extracted tw_ota and tw_bias | met |
| select_wake_11, select_wake_00 | at most 100 us | 68.0 us | typical | 68.0 us | extracted tw_ota and tw_bias | met |
| select_peak11_low, _high, select_peak00_low, _high | within 1 percent | 19.9 to 67.0 mV | typical | 19.9 to 66.9 mV | extracted tw_ota and tw_bias | met |
| model_agreement_00, _10, _11 | within 0.5 mV | -0.390 to 0.00869 mV | typical | -0.336 to -0.122 mV | model against extracted tw_ota and tw_bias | met |
| field_pd_gate_drain | at most 1.95 V | 0.676 V | fast | 0.676 V | schematic of tw_det, extracted tw_bias | met |
| field_on_gate_drain | at most 1.95 V | 1.86 V | fast | 1.86 V | schematic of tw_det, extracted tw_bias | met |
| latch_decisions | 0 errors | 0 | typical | 0 | schematic of tw_latch | met |
| latch_hold | 0 errors | 0 | typical | 0 | schematic of tw_latch | met |
| latch_resolve | at most 100 ns | 32.0 ns | slow (13.4 to 32.0) | 35.4 ns | schematic of tw_latch | met |
| latch_offset_sigma | at most 3 mV | 2.03 mV | typical, 30 samples | 2.05 mV | schematic of tw_latch | met |
| clock_dead_min, clock_dead_max | 10 to 30 ns | 17.5 to 23.0 ns | fast, slow | 17.6 to 23.3 ns | schematic of tw_clkgen, extracted tw_bias | met |
| clock_dead_min_1v4, clock_dead_max_1v4 (stretch) | 10 to 30 ns | 16.1 to 22.8 ns | fast vdd=1.4, slow vdd=1.4 | 16.2 to 22.9 ns | schematic of tw_clkgen, extracted tw_bias | met |
| clock_delay_current | at most 50 nA | 23.7 nA | fast (10.0 to 23.7) | 23.6 nA | schematic of tw_clkgen, extracted tw_bias | met |
| clock_latch_current | at most 500 nA | 386.7 nA | fast (208.8 to 386.7) | 345.4 nA | schematics of tw_clkgen and tw_latch, extracted tw_bias | met |
| qualifier_cosim | 0 errors | 0 | typical | 0 | Icarus | met |
| stimulus_peak15, stimulus_peak50 | within 1 percent | 15.0 to 50.3 mV | slow, typical | 15.0 to 50.1 mV at fast, slow | extracted tw_ota and tw_bias | met |
| detect_no_early_wake | at most 0 | 0 | typical | 0 | extracted tw_ota and tw_bias | met |
| wakeup_rfb_carrier | at most 0.1 | 0.0805 | fast (0.0782 to 0.0805) | 0.0817 | extracted tw_ota and tw_bias | met |
| wakeup_above_nofield, wakeup_wake_nofield, wakeup_above_field15, wakeup_wake_field15 | at most 0 | 0 | typical | 0 | extracted tw_ota and tw_bias | met |
| powerup_wake, powerup_above | at most 0 | 0 | typical | 0 | extracted tw_ota and tw_bias | met |

Each drawn block has its own configuration, signoff/tw_ota.toml, tw_det.toml, tw_latch.toml and tw_bias.toml, which CI runs before the macro's. Each passes DRC in KLayout's deck and in Magic, LVS and extraction, and holds one row on that block alone with ideal bias: the loaded open-loop gain of tw_ota against the 43 dB that the loop needs, the replica's no-carrier offset ratio of tw_det at code 01, the decisions of tw_latch at 2 and 10 mV, and the unit current of tw_bias. The planted faults are patches that the sign-off applies to a copy, and each is caught. The demodulating chopper on the wrong phase fails stability in the loop bench, and the mirror's diode drawn to the wrong drain fails LVS of tw_ota. A fixed replica sink unit drawn with its drain on vss fails offset_ratio_01, as a schematic patch in the chain's detector bench and as a layout patch in tw_det's own bench, and the qualifier that lets one miss pass fails logic_bench.

The clean-clone `.ci/run` of 646460e took 18207 s of user time, 303 CPU-minutes, and 48 minutes of wall time on 8 cores, against the 180 CPU-minutes that a CI machine with two cores needs, so that item is open in signoff/pending. On two cores the run would take about two and a half hours, longer than the two hours that a CI run may last. The offset bench's 93 runs took about 101 of those minutes, against 20 before the bench carried tw_det, tw_clkgen and the drawn latch, and the run of 3cb1401 before that change took 240 CPU-minutes. "CPU time of the benches" gives the figure bench by bench.

## Ports

The pins and the operating sequence from power-down release are in the "Pins" and "Operating sequence" sections of the teawake datasheet.

## Tools

The project needs these tools on PATH, as installed on the build machine: `signoff` (the project's sign-off command), ngspice 45 with its XSPICE code models and Icarus's `ivlng` bridge, xschem, Icarus Verilog 13, Magic and Netgen for the drawn blocks, OpenROAD-flow-scripts under `$FLOW_HOME` (default /opt/orfs/flow) with OpenROAD, Yosys and KLayout for the qualifier's flow, the SKY130 kit under `$PDK_ROOT` (sky130A), and Python 3.11 or newer with NumPy and pytest. Outside CI, the layout picture is drawn by KLayout's Python module (`$PYTHON_EXE tools/layout_picture.py CELL`) and the datasheet's plots by tools/datasheet_plots.py, which needs matplotlib.

`signoff run signoff/teawake.toml` judges the project. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, and SIGNOFF FAIL means that something failed outside it. The project is not signed off: the run above ends in SIGNOFF OPEN, with the rows and parts of signoff/pending still open.

## Use

Two commands do all the set-up and the work:

```
make chain     # builds the netlists and the qualifier, runs the detect chain deck at typical and prints its figures
make ci        # everything CI runs: build, signoff run on each drawn block and on the whole macro, the pending list, the pytest tests
```

`.ci/run` installs what it needs and calls `make ci`. The build extracts the drawn tw_latch with `signoff extract` for the offset bench (`make extracted`). While designing, `make bench BENCH=offset CORNER=slow` runs one bench at one corner, and `SAMPLES=30` adds the mismatch samples. Outside CI, `make crossings` runs each block's shortest bench at the crossings of the ranges, `make threshold-mismatch` runs the threshold's 30 samples at typical and fast, `make schematic-column` runs every bench on the schematics into "Figures on the schematics", `make offset-without-fb` runs the offset samples with and without the fb capacitance, and `make false-wake` runs the model's long noisy records.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| xschem/ | leaf cells tw_bias, tw_det, tw_ota, tw_fb, tw_latch, tw_clkgen, and the generators of the tw_ota, tw_fb and tw_det sheets |
| spice/ | tw_amp, the top cell and the qualifier's d_cosim wrapper |
| rtl/ | the burst qualifier |
| model/ | the real-number model, its threshold and long-record benches, and its noise deck |
| flow/ | the qualifier's stock OpenROAD flow script, its configuration, constraints and report readers |
| layout/ | the Magic Tcl scripts that draw tw_ota, tw_det, tw_latch and tw_bias, and their shared drawing helpers |
| benches/ | ngspice decks, the loop antenna model, the rigs of the chain and amplifier benches, and the qualifier's Icarus benches |
| signoff/ | the sign-off configurations of the macro and of each drawn block, the locked limits, the project's own rows and the pending list |
| crossings/ | the extra corners of `make crossings` |
| tools/ | the chain decks' decision script, the model bench and its long records, the datasheet's plots and the layout picture script |
| tests/ | pytest tests of the scripts and generators, and the planted faults |
| doc/ | the datasheet and its plots, the model, the design review table, the crossings, CPU times, the studies and the notes on design failures |
