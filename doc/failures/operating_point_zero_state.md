# Operating point with the bias off

In one mismatch sample at fast the offset bench's operating point found the beta multiplier and the rfb loop carrying no current, so the detector level read 55 mV and every figure after it was void. A transient starts both through their start-up paths, but an operating point has no such path. The amplifier benches now point the operating point at the running state with a .nodeset on vbp and rfb.

The figure comes from sample 24 of `signoff sim signoff/teawake.toml offset --corner fast --samples 30` on the schematic on 2026-12-24, whose folder was not kept.
