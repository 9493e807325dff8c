# Chopper dead time at slow and 1.4 V

The stretch rows clock_dead_min_1v4 and clock_dead_max_1v4 hold the dead time between the chopper phases of tw_clkgen within 10 to 30 ns at 1.4 V. At slow the clkgen bench read 0.106 to 173 ns in its three windows from 18.5 to 30 us, while the same bench read 16.2 to 16.5 ns at fast. The delay stages starve from vbn and vbp, and tw_bias had not settled by then.

## Cause

The bias did not settle slowly. It fell back almost to zero. The start-up sense of tw_bias compared a pfet on vbp with an nfet on vbn, and both nodes follow the kick within tens of nanoseconds. At slow and 1.4 V the kick ended 50 ns after pd fell, when the gate node of MN1 and the four MN2 units had reached 0.05 V of its 0.49 V. MP1 then raised vbp, the current fell to 2.5 nA by 10 us, and the loop crept back up with the small gain that it has at a few nA. It reached its 195 nA at about 28 us. The same fall happened at slow and 1.5 V, down to 5.8 nA, and at fast and 1.4 V, down to 30 nA, so the faster corners only hid it.

Once the bias has settled, the delay stages give 22.8 to 23.0 ns at slow and 1.4 V, so they are not the slow part. The stacked diodes for vbnc and vbpc have no part in it either, since the clkgen bench loads neither node. The large gate node does, but only because the kick stopped before charging it.

## Fix

The sense now compares a copy of MN1's current with a copy of vbn's current. MN16, a tenth of MN1, feeds a pfet diode that MP6 mirrors onto the sense node, against MN6 on vbn as before. During the kick vbp is pulled down and vbn carries the kicked current, so the kick holds until the gate node carries about half of it. At the operating point the pull-up is about twice the pull-down. While the loop creeps up from a low current its pfets carry about four times MN1's current, so the sense should restart the kick there as well. No bench forces that state, so this rests on the sizes alone.

The first attempt kept the L = 1 injector MN10. In the hand-run copy of the clkgen deck it drew 12 uA through MP1 at typical and threw vbpc to 0.03 V and vbnc to 1.64 V for about 100 ns, and the detector bench's no-carrier settling grew from 4.77 to 7.28 us. The second attempt lengthens MN10 to L = 8, which holds the kick near 5 uA at typical and brings that settling to 5.40 us. The second attempt is kept. The unit current and the power-down clamps are unchanged.

| Attempt | Row | Corner | Figure | Limit |
| --- | --- | --- | --- | --- |
| none, as found | clock_dead_min_1v4 | slow | 0.106 ns | at least 10 ns |
| none, as found | clock_dead_max_1v4 | slow | 173.45 ns | at most 30 ns |
| one, sense on the gate node | clock_dead_min_1v4 | slow | 22.59 ns | at least 10 ns |
| one, sense on the gate node | clock_dead_max_1v4 | slow | 23.00 ns | at most 30 ns |
| two, and MN10 at L = 8 | clock_dead_min_1v4 | slow | 22.59 ns | at least 10 ns |
| two, and MN10 at L = 8 | clock_dead_max_1v4 | slow | 23.00 ns | at most 30 ns |

## Other rows

The figures below are from the same commands before the change and with each attempt. An empty cell was not run. The wakeup bench at typical also gives no above-threshold decision and no wake without a field or with the 15 mV field, before and after. The delay stages draw 10.1, 16.0 and 23.7 nA at slow, typical and fast, the figures that the note "Clock generator and latch above their current line" gives.

| Row | Corner | As found | Attempt one | Attempt two | Limit |
| --- | --- | --- | --- | --- | --- |
| startup_pd | slow | 5.28 us | 2.75 us | 3.31 us | 10 us |
| startup_pd | typical | 3.25 us | 2.32 us | 2.68 us | 10 us |
| startup_pd | fast | 2.11 us | 2.09 us | 2.41 us | 10 us |
| startup_ramp | all three | 0.69, 0, 0 us | 0 us | 0 us | 10 us |
| supply_active | typical | 8.635 uA | 8.656 uA | 8.655 uA | 12 uA |
| supply_pd | typical | 0.861 nA | 0.890 nA | 0.890 nA | 50 nA |
| detector_clears_50mv | typical | 5.535 mV | 5.534 mV | 5.535 mV | at least 0 |
| detector_rejects_15mv | typical | 5.331 mV | 5.332 mV | 5.332 mV | at least 0 |
| detector_offset_sign | typical | -5.961 mV | -5.962 mV | -5.962 mV | -12 to 0 mV |
| wakeup | typical | 7.02 us | 7.02 us | 7.02 us | 40 us |
| wakeup_rfb_carrier | typical | 0.0799 | | 0.0798 | 0.1 |
| clock_dead_min, clock_dead_max | typical | | 20.6 to 20.8 ns | 20.6 to 20.8 ns | 10 to 30 ns |
| clock_dead_min_1v4, clock_dead_max_1v4 | typical | | 19.2 to 19.9 ns | 19.2 to 19.9 ns | 10 to 30 ns |
| clock_dead_min, clock_dead_max | fast | | 17.8 to 17.9 ns | 17.8 to 17.9 ns | 10 to 30 ns |
| clock_dead_min_1v4, clock_dead_max_1v4 | fast | | 16.2 to 16.5 ns | 16.2 to 16.5 ns | 10 to 30 ns |
| clock_dead_min, clock_dead_max | slow | 22.0 to 23.4 ns | 22.0 to 23.4 ns | 22.0 to 23.4 ns | 10 to 30 ns |

The unit current reads 196.6, 249.4 and 324.1 nA at slow, typical and fast in the startup bench, as before. The supply bench reads 20 nA more at typical, which the added branch draws, and 0.03 nA more in power-down, the leakage of its off devices.

## Commands

Every figure comes from `signoff sim signoff/teawake.toml BENCH --corner CORNER -j 1`, run on 2026-12-24 with tw_bias, tw_clkgen, tw_latch, tw_det and tw_fb on their schematics and the extracted tw_ota core. The 1.4 V figures are the bench's second case. The waveforms in the section on the cause come from a copy of the clkgen deck with the bias nodes saved, run by hand in ngspice at the same corners, on the schematic. Mismatch was not run, so the twofold margins of the sense rest on matched copies, not on samples.
