# Drawn latch slower than its schematic

The latch resolves a decision in two steps. The input pair charges midp and midn from vss until the regenerative PMOS pair turns on, and the cross-coupled pairs then part outp and outn. Both steps scale with the capacitance on those four nodes, which the schematic estimated at 2 fF on each mid node and 4 fF on each output.

## Failure

On the extracted tw_latch the time from lclk at half supply to dec at half supply, for 2 mV after a decision of the other sign, is 92.6 and 103.0 ns at slow (rising and falling dec), 46.1 and 49.0 ns at typical and 37.3 and 37.8 ns at fast. The schematic gives 31.4 and 31.0 ns at slow in the same deck. The chain's latch_resolve row holds the resolve time to 100 ns, and read 35.4 ns at slow on the schematic in the sign-off run of the README.

## Cause

The extracted wiring puts 22.4 fF on each output and 27.7 to 28.3 fF on each mid node. About half of the mid nodes' share lies inside the input pair's units, where the drain stripes run beside the tail stripes and the gate fingers (6.8 to 7.2 fF to tail and 3.8 to 4.0 fF to the own gate). Removing every capacitor on outp and outn from the extracted netlist brings the slow figures to 51.3 and 52.8 ns, and removing those on midp and midn brings them to 65.7 and 64.4 ns. Narrower gaps between the channels took off 0.5 fF and moved the slow figures to 95.0 and 93.9 ns, but moved the trip point at fast to between +1.25 and +1.5 mV, so they were not kept.

## Fix

None yet. The drawn latch passes its own row, but the chain's latch_resolve row would fail at slow once tw_latch gets its layout key. The outputs' share is where the time is, so a shorter NMOS region (the hold and detect devices in the row of the regenerative NMOS pair, which shares their gate nets) and shorter out spines are the next step, with the trip point checked again at each corner.

## Runs

ngspice runs of the latch_own deck of `signoff sim signoff/tw_latch.toml latch_own` at the three corners on 2026-12-25, on the sign-off run's extracted netlist and on the schematic (`--schematic`), with a resolve measure added and groups of capacitors removed, in folders that were not kept.
