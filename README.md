# teawake

teawake is a 13.56 MHz wake-up receiver macro in SKY130 for a body-worn sensor patch. A loop antenna outside the core drives a weak-inversion envelope detector, whose output is compared with a matched replica that carries four fifths of the detector's current. A chopped PMOS-input amplifier in a gain-of-20 loop brings the difference up to a StrongARM latch, and a SystemVerilog burst qualifier raises wake after 32 consecutive above-threshold decisions. A beta-multiplier bias with start-up and power-down feeds every block. The threshold is set by the replica's current ratio, so it needs no trim and no reference voltage.

```
 loop antenna, Q 20                 tw_det                  tw_amp                  tw_latch          qualifier
 (bench)            rfin   +----------------------+ vdm  +------------------+ out  +-------------+ dec +-------------+
   +--L--R--EMF--+-------->| MD follower, 5 sinks |----->| tw_ota, chopped  |----->| StrongARM   |---->| 32 in a row | wake
   |             |  rfb    | MR replica, 4 sinks  | vdr  | tw_fb, 20 units  |      | SR hold     |     | any miss    |---->
   +----Ctune----+-------->| rfb generator        |--+-->|                  |  +-->|             |     | clears      |
                           +----------------------+  |   +------------------+  |   +-------------+     +-------------+
                                                     +-------------------------+
   tw_bias: beta multiplier, start-up, pd         tw_clkgen: pd gate, divide by two, non-overlap c1 c2, lclk, pdb
```

The leaf cells are xschem schematics in xschem/, netlisted by the build. The levels above them are hand-written SPICE (spice/tw_amp.spice and the top cell spice/teawake.spice), and the qualifier is rtl/qualifier.sv, which the chain decks run through ngspice's d_cosim and Icarus Verilog.

## Results

Every figure below is from the schematic with estimated wire loads. No block is drawn yet, so no figure comes from an extracted layout, and the model is not built. Rows of the specification that are not met, and parts that are not built, are listed in signoff/pending, which CI prints.

The sign-off run is `signoff run signoff/teawake.toml -j 8` of 2026-12-23, and the Run column names its bench. `.ci/run` on a clean clone on 2026-12-24 gave the same figures. The figure is the worst over the corners that the row covers, and the corner is where it fell.

| Row | Limit | Figure | Corner | Source | Run | Status |
| --- | --- | --- | --- | --- | --- | --- |
| wake_typical | at most 100 us | 68.0 us | typical | schematic | sign-off run, bench detect | met |
| wake | at most 100 us | 68.0 us | slow (68.0 at all three) | schematic | sign-off run, bench detect | met |
| detect_50mv | at most 100 us | 67.0 us | slow (67.0 at all three) | schematic | sign-off run, bench detect | met |
| reject_15mv | at most 0 | 0 | all three | schematic | sign-off run, bench detect | met |
| detect_50mv_1v4 (stretch) | at most 100 us | 67.0 us | all three at 1.4 V | schematic | sign-off run, bench detect | met |
| reject_15mv_1v4 (stretch) | at most 0 | 0 | all three at 1.4 V | schematic | sign-off run, bench detect | met |
| threshold_sigma | at most 1.0 mV | 0.77 mV | slow, 30 samples | schematic | sign-off run, bench threshold | met |
| threshold_sigma_stretch (stretch) | at most 0.6 mV | 0.77 mV | slow, 30 samples | schematic | sign-off run, bench threshold | missed |
| offset_residual | within 200 uV | -139 to 126 uV | mean and 3 sigma, 30 samples at each corner | schematic | sign-off run, bench offset | met |
| residual_law | 0.5 to 2.0 | -11.2 to 7.6 | slow gives -11.2 | schematic | sign-off run, bench law | missed |
| noise_500k | at most 60 nV/rtHz | 57.2 nV/rtHz | slow | schematic | sign-off run, bench noise | met |
| stability | at least 60 deg | 95.1 deg | fast | schematic | sign-off run, bench loop | met |
| startup_pd | at most 10 us | 1.9 us | typical | schematic | sign-off run, bench startup | met |
| startup_ramp | at most 10 us | 0.75 us | slow | schematic | sign-off run, bench startup | met |
| wakeup | at most 40 us | 13.0 us | slow | schematic | sign-off run, bench wakeup | met |
| supply_active | at most 12 uA | 8.53 uA | typical | schematic | sign-off run, bench supply | met |
| supply_pd | at most 50 nA | 0.84 nA | typical | schematic | sign-off run, bench supply | met |
| model_agreement | at most 0.5 mV | none |  |  | none | not built |
| logic_bench, logic_reset | 0 failures, 0 unknowns | none |  |  | none | not built |
| flow_violations, flow_setup, flow_hold | 0, at least 0 ns | none |  |  | none | not built |

The project adds rows of its own for the design review's findings and the blocks' targets. All of them are met in the same run except amplifier_bandwidth (78.0 kHz at fast against 40 to 70 kHz) and field_on_gate_drain (2.27 V at fast against 1.95 V, bench field in the CI run), which are on the pending list. The met ones include the latch holding dec through reset (latch_hold), the dead time of 17.8 to 23.3 ns (clock_dead_min and clock_dead_max), the carrier on rfb at 9.3 percent of that on rfin (wakeup_rfb_carrier), and no above-threshold decision and no wake after a release with no field or with 15 mV present (wakeup_above_nofield, wakeup_wake_nofield, wakeup_above_field15, wakeup_wake_field15).

## Ports

| Pin | Direction | Function |
| --- | --- | --- |
| vdd | supply | 1.5 to 1.95 V |
| vss | supply | ground and substrate |
| rfin | analog in | detector gate, hot end of the antenna tank |
| rfb | analog out | RF bias, 0.67 to 0.89 V over the corners (detector bench of the sign-off run, schematic), cold end of the antenna tank |
| clk | digital in | 500 kHz, 50 percent duty cycle |
| pd | digital in | power-down, active high, asynchronous |
| wake | digital out | high after 32 consecutive above-threshold decisions, cleared by a miss or by pd | | sign-off run, bench detect
| dec | digital out | latest latch decision, for test |

## Tools

The project needs these tools on PATH, as installed on the build machine: `signoff` (the project's sign-off command), ngspice 45 with its XSPICE code models and Icarus's `ivlng` bridge, xschem, Icarus Verilog 13, Magic and Netgen for the drawn core, the SKY130 kit under `$PDK_ROOT` (sky130A), and Python 3 with NumPy and pytest. The layout picture is drawn by KLayout's Python module (`$PYTHON_EXE tools/layout_picture.py`), outside CI.

`signoff run signoff/teawake.toml` judges the project. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, and SIGNOFF FAIL means that something failed outside it. The project is not signed off: the run above ends in SIGNOFF OPEN, with the rows and parts of signoff/pending still open.

## Use

Two commands do all the set-up and the work:

```
make chain     # builds the netlists and the qualifier, runs the detect chain deck at typical and prints its figures
make ci        # everything CI runs: build, signoff run on tw_ota and on the whole macro, the pending list, the pytest tests
```

`.ci/run` installs what it needs and calls `make ci`. While designing, `make bench BENCH=offset CORNER=slow` runs one bench at one corner, and `SAMPLES=30` adds the mismatch samples.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| xschem/ | leaf cells tw_bias, tw_det, tw_ota, tw_fb, tw_latch, tw_clkgen, and the generators of the tw_ota, tw_fb and tw_det sheets |
| spice/ | tw_amp, the top cell and the qualifier's d_cosim wrapper |
| rtl/ | the burst qualifier |
| layout/ | the Magic Tcl script that draws the tw_ota core |
| benches/ | ngspice decks, the loop antenna model and the rigs of the chain and amplifier benches |
| signoff/ | the sign-off configurations of the macro and of tw_ota, the locked limits, the project's own rows and the pending list |
| crossings/ | the extra corners of `make crossings` |
| tools/ | the chain decks' decision script and the layout picture script |
| tests/ | pytest tests of the scripts and generators, and the planted faults |
| doc/ | the design review table, the crossings, CPU times, the layout picture and the notes on design failures |
