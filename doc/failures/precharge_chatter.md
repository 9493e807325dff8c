# rfb pre-charge chattered at its trip point

The first pre-charge in tw_det was a current comparator that switched a 3 uA branch onto rfb until the generator's own current took over. Its trip current was not clearly below the generator's current, so it sat at the trip point and held rfb in a 10 mV chatter.

The fix is a linear loop. The pre-charge sources 20 times the difference between a 140 nA reference and the current in the rfb stack, which is about 3 uA while rfb is low and falls by itself to the stack's 135 nA at the level. rfb is its only slow node, so it settles without chatter, and it needs no clock (second review, case 1).

The chatter and the loop's currents come from `signoff sim` runs of the detector bench on the schematic while designing, on 2026-12-23.
