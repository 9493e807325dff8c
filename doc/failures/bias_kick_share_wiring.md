# Bias kick share set by the start-up nodes' wiring

Once tw_bias was drawn, its schematic lost the estimated wire loads of 1 to 5 fF a node, and the start-up kick share at slow fell from 0.716 to 0.633 on the schematic, with 0.555 as the lowest of 30 mismatch samples against the 0.5 bar. The extracted cell carries far more wiring than was estimated, because every bus between rows runs out to a metal3 trunk beside the rings, and it reads the opposite way.

| Node | Estimated load | Extracted wiring |
| --- | --- | --- |
| vbp | 5 fF | 79 fF |
| gate | 5 fF | 82 fF |
| sense | 2 fF | 48 fF |
| kickb | 2 fF | 67 fF |
| catch | 1 fF | 40 fF |
| vbpc | 4 fF | 100 fF |

The startup bench at slow, with the extracted tw_ota core and the other blocks on their schematics, reads the figures below for each netlist of tw_bias.

| Netlist of tw_bias | kick_share | pd_us |
| --- | --- | --- |
| schematic with the estimated loads | 0.716 (30 samples from 0.601) | 5.18 |
| schematic without loads | 0.633 (30 samples from 0.555) | 5.40 |
| extracted | 0.993 (30 samples from 0.991) | 4.07 (30 samples up to 4.42) |
| extracted, all 162 wiring capacitors removed | 0.653 | 5.41 |
| extracted, only the capacitors on sense kept | 0.986 | 5.15 |
| extracted, only those on kickb kept | 0.983 | 5.15 |
| extracted, only those on catch kept | 0.982 | 3.81 |
| extracted, only those on vbp kept | 0.941 | 5.28 |
| extracted, only those on gate kept | 0.639 | 5.61 |

The wiring on the sense, kickb and catch nodes alone lifts the share to 0.98, so the fall-back after the kick is set by a few tens of femtofarads there and not by the loop's own nodes. The drawn cell holds the row with a wide margin at every corner (0.991 at typical and fast). The schematic without loads still passes, but only by 0.055 at its worst sample, so the chain should simulate the extracted tw_bias. A start-up that keeps its margin without the wiring would need a designed capacitor on sense or kickb.

The two schematic sets of 30 samples are paired by seed, since the wire loads are ideal capacitors and draw no mismatch. The extracted set is not paired with them, because the extracted netlist lists tw_bias's devices in a new order and so deals its own draws. The figures come from `signoff sim` runs of the startup bench at slow on 2026-12-25, and from ngspice runs of the same deck with capacitors removed from the extracted netlist. The folders were not kept.
