# Chopper dead time at slow and 1.4 V

The stretch rows clock_dead_min_1v4 and clock_dead_max_1v4 hold the dead time between the chopper phases of tw_clkgen within 10 to 30 ns at 1.4 V. At slow the clkgen bench read 0.106 to 173 ns in its three windows from 18.5 to 30 us, while the same bench read 16.2 to 16.5 ns at fast. The delay stages starve from vbn and vbp, and tw_bias had not settled by then.

## Cause

The bias did not settle slowly. It fell back almost to zero. The start-up sense of tw_bias compared a pfet on vbp with an nfet on vbn, and both nodes follow the kick within tens of nanoseconds. At slow and 1.4 V the kick ended 50 ns after pd fell, when the gate node of MN1 and the four MN2 units had reached 0.05 V of its 0.49 V. MP1 then raised vbp, the current fell to 2.5 nA by 10 us, and the loop crept back up with the small gain that it has at a few nA. It reached its 195 nA at about 28 us. The same fall happened at slow and 1.5 V, down to 5.8 nA, and at fast and 1.4 V, down to 30 nA, so the faster corners only hid it.

Once the bias has settled, the delay stages give 22.8 to 23.0 ns at slow and 1.4 V, so they are not the slow part. The stacked diodes for vbnc and vbpc have no part in it either, since the clkgen bench loads neither node. The large gate node does, but only because the kick stopped before charging it.

## Fix

The sense now compares a copy of MN1's current with a copy of vbn's current. MN16 copies MN1's current into a pfet diode, MP6 mirrors it onto the sense node, and MN6 on vbn pulls against it as before. During the kick vbp is pulled down and vbn carries the kicked current, so the kick holds until the gate node has charged. The start-up injector MN10 is longer, and a clamp holds the new mirror at vdd in power-down. The unit current, its law and the other power-down clamps are unchanged.

The first attempt used a tenth of MN1 against a twentieth of vbn's current, with the mirror at W 0.42 L 4 and MN10 at L 1 as before. In a hand-run copy of the clkgen deck at typical the kick drew 12 uA through MP1 and threw vbpc to 0.03 V and vbnc to 1.64 V for about 100 ns, and the detector bench's no-carrier settling grew from 4.77 to 7.28 us. The second attempt lengthened MN10 to L 8, which holds the kick near 5 uA at typical and brought that settling to 5.40 us. Both met the rows. With 30 mismatch samples of the startup bench at slow, though, the second attempt gave 6 samples that settled 8.5 to 30 us after release, three of them at 284 to 836 nA against the unit's 196 nA, while the circuit as found gave 4.8 to 5.8 us in every sample. The narrow mirror and the short twofold margin at the operating point were to blame.

The third attempt, which is kept, takes a fifth of MN1 (MN16 W 4 L 2) against a sixteenth of vbn's current (MN6 and MN6B, W 1 L 16 in series), with the mirror at W 2 L 8. The pull-up is about three times the pull-down at the operating point, and the kick ends once the gate node carries about a third of the kicked current. Its first run left the mirror gates to creep up through MP16 in power-down, which added 0.19 nA to supply_pd, so the clamp MP18 was added before the figures below were taken. While the loop creeps up from a low current its pfets carry about four times MN1's current, only a little above the new threshold, so the sense no longer counts on catching that state. The kick now ends only once the gate node is charged, which keeps the loop out of it.

| Attempt | Row | Corner | Figure | Limit |
| --- | --- | --- | --- | --- |
| none, as found | clock_dead_min_1v4 | slow | 0.106 ns | at least 10 ns |
| none, as found | clock_dead_max_1v4 | slow | 173.45 ns | at most 30 ns |
| one, sense on the gate node | clock_dead_min_1v4 | slow | 22.59 ns | at least 10 ns |
| one, sense on the gate node | clock_dead_max_1v4 | slow | 23.00 ns | at most 30 ns |
| two, and MN10 at L 8 | clock_dead_min_1v4 | slow | 22.59 ns | at least 10 ns |
| two, and MN10 at L 8 | clock_dead_max_1v4 | slow | 23.00 ns | at most 30 ns |
| two, 30 samples | startup_pd | slow | 3.14 to 29.96 us | 10 us |
| three, kept | clock_dead_min_1v4 | slow | 22.59 ns | at least 10 ns |
| three, kept | clock_dead_max_1v4 | slow | 23.00 ns | at most 30 ns |
| three, 30 samples | startup_pd | slow | 3.27 to 3.70 us | 10 us |

## Other rows

The figures below come from the same commands before the change and with each attempt. An empty cell was not run.

| Row | Corner | As found | Attempt one | Attempt two | Attempt three | Limit |
| --- | --- | --- | --- | --- | --- | --- |
| startup_pd | slow | 5.28 us | 2.75 us | 3.31 us | 3.44 us | 10 us |
| startup_pd | typical | 3.25 us | 2.32 us | 2.68 us | 2.68 us | 10 us |
| startup_pd | fast | 2.11 us | 2.09 us | 2.41 us | 2.38 us | 10 us |
| startup_ramp | slow, typical, fast | 0.69, 0, 0 us | 0 us | 0 us | 0 us | 10 us |
| supply_active | typical | 8.635 uA | 8.656 uA | 8.655 uA | 8.679 uA | 12 uA |
| supply_pd | typical | 0.861 nA | 0.890 nA | 0.890 nA | 0.862 nA | 50 nA |
| detector_clears_50mv | typical | 5.535 mV | 5.534 mV | 5.535 mV | 5.535 mV | at least 0 |
| detector_rejects_15mv | typical | 5.331 mV | 5.332 mV | 5.332 mV | 5.332 mV | at least 0 |
| detector_offset_sign | typical | -5.961 mV | -5.962 mV | -5.962 mV | -5.960 mV | -12 to 0 mV |
| wakeup | typical | 7.02 us | 7.02 us | 7.02 us | 5.02 us | 40 us |
| wakeup_rfb_carrier | typical | 0.0799 | | 0.0798 | 0.0799 | 0.1 |
| clock_dead_min, clock_dead_max | typical | | 20.6 to 20.8 ns | 20.6 to 20.8 ns | 20.6 to 20.8 ns | 10 to 30 ns |
| clock_dead_min_1v4, clock_dead_max_1v4 | typical | | 19.2 to 19.9 ns | 19.2 to 19.9 ns | 19.2 to 19.9 ns | 10 to 30 ns |
| clock_dead_min, clock_dead_max | fast | | 17.8 to 17.9 ns | 17.8 to 17.9 ns | 17.8 to 17.9 ns | 10 to 30 ns |
| clock_dead_min_1v4, clock_dead_max_1v4 | fast | | 16.2 to 16.5 ns | 16.2 to 16.5 ns | 16.2 to 16.5 ns | 10 to 30 ns |
| clock_dead_min, clock_dead_max | slow | 22.0 to 23.4 ns | 22.0 to 23.4 ns | 22.0 to 23.4 ns | 22.0 to 23.4 ns | 10 to 30 ns |

The wakeup bench at typical gives no above-threshold decision and no wake without a field or with the 15 mV field in every column. The unit current reads 196.6, 249.4 and 324.1 nA at slow, typical and fast in the startup bench in every column, and 166 to 230 nA over the 30 samples at slow, against 161 to 239 nA as found. The detector bench's no-carrier settling, which is not a row, reads 12.6 us with the third attempt, against 4.77 us as found, and its 20 mV band 10.8 us against 4.09 us. In the hand-run clkgen copy at typical the third attempt kicks twice, from 2.00 to 2.13 us and from 2.20 to 2.40 us, because its larger mirror follows the gate node more slowly, and the second kick again pulls vbpc to 0.04 V. The wakeup row, which the same settling feeds, improved from 7.02 to 5.02 us. A faster mirror, or hysteresis on the sense, should remove the second kick, and is the next step. At slow the third attempt gives a wakeup of 7.02 us with no wrong decision, and the detector rows read 7.03, 4.71 and -5.48 mV with 10.0 us of no-carrier settling. Those two benches were not run at slow as found. The supply bench reads 44 nA more at typical in active mode, which the sense branches draw.

## Commands

Every figure comes from `signoff sim signoff/teawake.toml BENCH --corner CORNER -j 1`, run on 2026-12-24 with tw_bias, tw_clkgen, tw_latch, tw_det and tw_fb on their schematics and the extracted tw_ota core. The mismatch figures add `--samples 30`. The 1.4 V figures are the bench's second case. The waveforms in the section on the cause, and the kick currents, come from a copy of the clkgen deck with the bias nodes saved, run by hand in ngspice at the same corners, on the schematic. Mismatch of the third attempt was run at slow alone.

## Third attempt, landed and taken back

The third attempt enlarged the sense devices (MN16 W 4 L 2 into a pfet diode MP16 W 2 L 8, mirrored by MP6 W 2 L 8 against MN6 and MN6B, W 1 L 16 in series), kept MN10 at L 8, and clamped the new mirror node in power-down. It met both rows at slow and 1.4 V (22.59 and 23.00 ns), and startup_pd over 30 samples at slow read 3.27 to 3.70 us. It was landed and went through `.ci/run` on a clean clone of 5e98892 on 2026-12-24, which passed with exit 0.

That run also widened the offset bench's spread at every corner. Over 30 samples the worse mid-phase sample read 389 uV at fast, 343 uV at typical and 285 uV at slow, against 284, 258 and 229 uV before the change (`make offset-without-fb`, tree of 602e471). offset_residual read 67.5 uV at fast against 55.7 uV, still within its row. The new devices carry mismatch of their own, so the unit current, and with it the OTA's transconductance and the loop's bandwidth, spread more from sample to sample. The mid-phase ripple grows with the square of that bandwidth. No run isolated that mechanism, and the detector's settling after power-down had also grown from 4.8 to 12.6 us at typical. The change was taken back, and the rows clock_dead_min_1v4 and clock_dead_max_1v4 stay pending with the cause found and three attempts recorded.

A fix that keeps the current mirror of the sense away from the unit's own devices, or a sense with hysteresis, would be a fourth attempt.

## Fourth attempt, a sense on the loop's own ratio

The first three attempts compared currents that the kick itself set, so the kick could end on a loop that still carried almost nothing. The fourth attempt ends the kick on the state of the beta multiplier. At one gate voltage the four MN2 units carry four times MN1's current when the loop is near zero, the same current at the final point, and about 1.4 times it at three quarters of the final current. The sense compares MP1's current (MPS, which follows MN2 once vbp is down) with MN1's (MNS on the gate node), so the ratio is read on the loop's own devices, whatever the kick drives.

| Part | Devices | Role |
| --- | --- | --- |
| Injector | MPK, W 0.42 L 16 | charges the gate node during the kick, 0.26 uA at slow to about 1.3 uA at fast |
| Catch-up | MPD, MNQ, inverter, MN10, MN10B | pulls vbp down while MP1 carries less than half of MN1's current, which is only the case while vbp is still near vdd |
| Sense | MPS against MNG over MNS | the kick holds while MP1's current outweighs both MN1's and vbn's share, so it ends once the loop and vbn carry about three quarters of their final current |
| Hysteresis | MNHS, MNH | adds half of MNS once the kick ends, on the gate node like MNS, so that a dead loop still reads as dead and the kick returns |
| Default | MPC, L 0.15 | clamps sense high in power-down, and its leak holds a loop with no current at the kick |
| Logic | NAND to kickb, inverter to kick, NAND to reset | one kick, and reset high while pd is high or the kick holds |

The kick no longer pulls vbp to its floor, so the unit current overshoots by 1.3 to 2.4 times at release (hand-run copy of the startup deck, schematic) where the circuit as found overshot by 1.3 to 3.7 times. Each release and each ramp gives one fall of kickb. The unit current, its law and the power-down clamps are unchanged. The steady state draws about 0.17 to 0.25 uA more in the sense and catch-up branches.

Two drafts failed on the way, both in a hand-run copy of the startup deck on the schematic. Sensing MP1 alone left the sense blind for about 4 us at slow while MN2 discharged vbp's 1.2 pF, which is why the catch-up and MNG were added. A first hysteresis on vbn made a dead loop read as alive, and after the startup deck's supply drop the bias stayed dead through the whole ramp (0.2 nA), which is why MNH sits on the gate node and MPC leaks.

### Pairing

tw_bias was the top cell's first instance, so any device added to it re-dealt the mismatch draws of every later block. The first commit of this attempt moves the xbias line after every other instance in spice/teawake.spice, in benches/startup.sp, clkgen.sp, detector.sp, field.sp, loop.sp, and in each deck that includes benches/amplifier_rig.spice (offset, offset_without_fb, law, noise and the model's noise deck), and takes it out of the rig. The as-found bias was run on that commit (5d4de3d, a copy of the tree in build/pair/asfound) and the new bias on the next, so both mismatch runs below share every draw outside tw_bias. The move itself re-deals the other blocks once: at fast the offset bench's worse mid-phase samples moved from -247 and 284 uV (sign-off run of c7a10b9, bias first) to 311 and -307 uV (bias last, as-found bias). Those two rows were missed before and stay pending.

### Rows

| Row | Corner | Samples | Before | After | Limit |
| --- | --- | --- | --- | --- | --- |
| clock_dead_min_1v4 | slow | 0 | 0.106 ns | 22.47 ns | at least 10 ns |
| clock_dead_max_1v4 | slow | 0 | 173.45 ns | 22.92 ns | at most 30 ns |
| clock_dead_min_1v4, clock_dead_max_1v4 | typical | 0 | 19.2 to 19.9 ns (attempts) | 19.11 to 19.77 ns | 10 to 30 ns |
| clock_dead_min_1v4, clock_dead_max_1v4 | fast | 0 | 16.2 to 16.5 ns (attempts) | 16.18 to 16.42 ns | 10 to 30 ns |
| clock_dead_min, clock_dead_max | slow | 0 | 22.0 to 23.4 ns | 21.90 to 23.26 ns | 10 to 30 ns |
| clock_dead_min, clock_dead_max | typical | 0 | 20.6 to 20.8 ns (attempts) | 20.31 to 20.58 ns | 10 to 30 ns |
| clock_dead_min, clock_dead_max | fast | 0 | 17.8 to 17.9 ns (attempts) | 17.59 to 17.82 ns | 10 to 30 ns |
| startup_pd | slow, typical, fast | 0 | 5.28, 3.25, 2.11 us | 5.18, 3.68, 2.68 us | 10 us |
| startup_ramp | slow, typical, fast | 0 | 0.69, 0, 0 us | 0, 0, 0 us | 10 us |
| startup_kick_share (new) | slow, typical, fast | 0 | below 0 (hand-run copy) | 0.716, 0.905, 0.986 | at least 0.5 |
| startup_kick_share_mismatch (new) | slow | 30 | | 0.601 to 0.867 | at least 0.5 |
| startup_pd_mismatch | slow | 30, paired | 4.98 to 6.00 us | 4.94 to 5.69 us | 10 us |
| offset_sampled_c1 | fast | 30, paired | -281.2 to 310.96 uV | -281.24 to 310.94 uV | within 200 uV |
| offset_sampled_c2 | fast | 30, paired | -307.49 to 287.08 uV | -307.52 to 287.10 uV | within 200 uV |
| supply_active | typical | 0 | 8.635 uA | 8.837 uA | 12 uA |
| supply_pd | typical | 0 | 0.861 nA | 0.901 nA | 50 nA |
| detector_clears_50mv, detector_rejects_15mv, detector_offset_sign | typical | 0 | 5.535, 5.331, -5.961 mV | 5.535, 5.332, -5.961 mV | as their rows |
| wakeup | typical, slow | 0 | 7.02, 9.02 us | 7.02, 9.02 us | 40 us |
| wakeup_rfb_carrier | typical, slow | 0 | 0.0799, 0.0818 | 0.0797, 0.0818 | 0.1 |
| wakeup_above and wakeup_wake rows, no field and 15 mV | typical, slow | 0 | 0 | 0 | 0 |
| qualifier_cosim | typical | 0 | 0 | 0 | 0 |

The before column of supply, detector, wakeup and qualifier_cosim rows is the as-found column of the table above, with wakeup at slow and the carrier ratio at slow from the sign-off run of c7a10b9. The detector bench's no-carrier settling, which is not a row, reads 6.32 us at typical against 4.77 us as found and 12.6 us with the third attempt, and its 20 mV band 3.26 us against 4.09 us. In active mode the sense and catch-up branches carry part of a unit each, which is the 0.20 uA rise of supply_active. supply_pd rises by 0.04 nA, which no run traced to a device.

The as-found kick share is negative because the vbn monitor reads a small reverse current at the instant the old kick ended, 30 to 70 ns after release, before the loop had charged. The paired offset runs differ by less than 0.04 uV in every sample's extreme, so the new devices move the unit current's spread too little to show in the mid-phase samples, and the 389 uV of the third attempt was the re-deal.

At the crossings, which CI does not run, `signoff sim crossings/crossings.toml startup` gives a kick share of 0.530 at fast_low_supply, 0.987 at slow_high_supply and 0.650 at slow_low_passives, with startup_pd at 3.64, 3.85 and 4.49 us. The margin at fast and 1.5 V is thin and has no mismatch run behind it.

### Commands

Every figure of the table comes from `signoff sim signoff/teawake.toml BENCH --corner CORNER -j 1` on 2026-12-25 with tw_bias, tw_clkgen, tw_latch, tw_det and tw_fb on their schematics and the extracted tw_ota core, with `--samples 30` for the mismatch rows. The 1.4 V figures are the clkgen bench's second case. The as-found dead times at slow come from the sign-off run of 5e98892 recorded above, the as-found startup figures without mismatch from `signoff sim` of 636cb10, and the as-found kick share and the overshoots from a hand-run copy of the startup deck that saves the bias's inner nodes. The paired as-found mismatch runs were made in build/pair/asfound, a copy of 5d4de3d.
