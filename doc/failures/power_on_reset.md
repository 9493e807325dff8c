# No power-on reset for the qualifier

The qualifier's reset was pd alone. With pd held low through a supply ramp its flip-flops started unknown, Icarus held wake at X until the first miss, and with no field the chain read "above" for up to 95 us after a 20 us ramp at slow, in runs of up to 12 decisions. In silicon a flip-flop can come up with wake high.

## Fix

tw_bias has a new output, reset, at vdd levels. It is the NAND of kickb and pdb, so it is high while pd is high or while the start-up kick holds, and it follows the supply up during a ramp because the kick holds until the loop carries about three quarters of its final current. spice/teawake.spice drives the qualifier's rst from reset in place of pd, so the qualifier is held in reset until the bias is up and then ignores its first 16 decisions as before.

The d_cosim bridges in spice/tw_qualifier.spice compared against half the corner's final vdd, which during a ramp reads a rising logic input as low. The wrapper now scales each input by vdd over its final value before the bridge and the output by the inverse after it, since the wrapper stands for logic on the macro's own supply.

| Port | Block | Direction | Meaning |
| --- | --- | --- | --- |
| reset | tw_bias | out | high while pd is high or the start-up kick holds, vdd levels |
| rst | tw_qualifier | in | was pd; the top cell ties it to tw_bias's reset |

## Bench

benches/powerup.sp runs the top cell with the drivers of benches/chain_rig.spice, the supply and the clock's amplitude ramped from 0 V in 20 us, pd held low and no field, to 200 us, with a 20 ns largest step. wake_powerup is 1 if wake stands above a quarter of the supply at any time once the supply has passed 0.5 V, and above_powerup counts the above-threshold decisions after the 16 that the qualifier ignores once reset falls. The rows powerup_wake and powerup_above hold both at 0 at every corner.

| Figure | Slow | Typical | Fast |
| --- | --- | --- | --- |
| wake_powerup | 0 | 0 | 0 |
| above_powerup | 0 | 0 | 0 |
| decisions counted | 72 | 74 | 75 |
| reset falls at | 20.44 us | 16.85 us | 14.71 us |

## Commands

The figures come from `signoff sim signoff/teawake.toml powerup --corner CORNER -j 1` on 2026-12-25, with the extracted tw_ota core and the other blocks on their schematics. The deck's largest step is 20 ns. Runs of the same deck with 5 ns gave the same figures at every corner, as the CPU time notes record. The circuit as found was not run on this bench, since its top cell has no reset node to mark the qualifier's release.
