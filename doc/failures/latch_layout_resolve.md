# Drawn latch slower than its schematic

The latch resolves a decision in two steps. The input pair charges midp and midn from vss until the regenerative PMOS pair turns on, and the cross-coupled pairs then part outp and outn. Both steps scale with the capacitance on those four nodes, which the schematic estimated at 2 fF on each mid node and 4 fF on each output.

## Failure

The drawn latch of commit fc2d8b1, which passed its own row, took 92.6 and 103.0 ns at slow from lclk at half supply to dec at half supply, for 2 mV after a decision of the other sign (rising and falling dec). The schematic gives 31.4 and 31.0 ns at slow in the same deck, 14.7 and 14.6 ns at typical and 13.4 and 13.4 ns at fast. The chain's latch_resolve row holds the resolve time to 100 ns, and read 35.4 ns at slow on the schematic in the sign-off run of the README.

## Cause

The extracted wiring put 22.4 fF on each output and 27.7 to 28.3 fF on each mid node. About half of the mid nodes' share lies inside the input pair's units, where the drain stripes run beside the tail stripes and the gate fingers (6.8 to 7.2 fF to tail and 3.8 to 4.0 fF to the own gate). Removing every capacitor on outp and outn from the extracted netlist brought the slow figures to 51.3 and 52.8 ns, and removing those on midp and midn brought them to 65.7 and 64.4 ns, while the capacitors on dec and decb moved them by under 1 ns and those on done and tailgate by under 1.5 ns. The falling dec is the slower one because the trip point lies below zero, which leaves the -2 mV decision with less overdrive.

## Fix

The out spines now lie on M3's outn stripes, a unit away from the mid spines, and the gap above the reset switches is no wider than the others, which together take 1.3 fF off each output and each mid node. The latch resolves in 81.3 and 90.0 ns at slow, 40.4 and 43.3 ns at typical and 34.2 and 34.5 ns at fast, so the chain's latch_resolve row keeps 10 ns at slow. On the version before these two changes, gaps of 0.8 um everywhere took 0.5 fF off each output but moved the trip point at fast to between +1.25 and +1.5 mV, and a bus pitch of 0.8 um made the latch slower through its longer spines, so neither was kept. A shorter NMOS region and shorter out spines are what remains, with the trip point checked again at each corner.

## Runs

ngspice runs of the latch_own deck of `signoff sim signoff/tw_latch.toml latch_own` at the three corners on 2026-12-25, on the sign-off run's extracted netlist and on the schematic (`--schematic`), with a resolve measure added and groups of capacitors removed, in folders that were not kept.
