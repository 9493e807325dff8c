# Drawn latch out of balance

The drawn tw_latch places its input pair and both cross-coupled pairs in common centroid, and its reset switches, decision detect and hold-stage inputs as mirror-symmetric pairs. The wiring between the rows decides whether the latch stays as balanced as its schematic, which with no mismatch resolves the latch_own bench's alternating decisions down to 0.25 mV of either sign at every corner.

## Failure

The first extraction got every decision of the latch_own bench the same way at every corner, 4 wrong of 8. The second got the two decisions at 2 mV of one sign wrong, and a level sweep at typical put the trip point near +2.75 mV. Each layout passed LVS.

## Cause

In the first layout each pair net had a metal3 trunk outside the rings on both sides, so every bus of outp, outn, midp and midn ran across the whole block, and the buses of a channel are stacked in the order of their names (midn, midp, outn, outp). Long parallel buses gave 24.6 fF between midn and midp, and the adjacency of midp and outn gave 10.3 fF between them against 2.4 fF between midn and outp. A mid node that couples into the opposite output drives the regeneration towards it.

With the spines moved inside the rings, each net's stubs still cross only the buses below its own, the top bus of one channel couples to the bottom bus of the next, and in a common-centroid row the units at mirrored places are the same device, so a pair of mirrored spines passes over the same nets rather than swapped ones. Level sweeps with groups of extracted capacitors removed showed the trip point most sensitive to the mid nodes, about 4 mV for each fF of difference between midp and midn to the supplies, and about 5 mV for each fF of difference between the couplings of midp into outn and midn into outp.

## Fix

The script names every bus rank/net so that each pair nests about a supply or tail bus, gives stripes and gates channels of their own with wider gaps between them, and lets midn and midp take the top of alternate channels. Every stripe stub runs on in metal1 to the top bus of its channel and every gate stub down to the bottom bus, so all stubs cross the same buses. The facing stripes of the cross-coupled rows are outn against outp and midp against midp or vss against vss. The mid spines lie on M4's midp stripes and the out spines on M3's outn stripes, where every row under them shows a supply, tail or the pair's own stripes and gates, and each pair's buses and spines are equal in length.

The extracted latch now resolves alternating inputs down to 0.25 mV of either sign at fast, 0.5 mV at typical and 0.75 mV at slow, so its trip point lies between -0.25 and -0.5 mV at typical and between -0.5 and -0.75 mV at slow. outp and outn carry 21.11 and 21.12 fF of wiring, midp and midn 26.35 and 26.96 fF. With the out spines on M4's outp stripes, next to the mid spines, each output carried 1 fF more and the latch resolved 13 ns later at slow (see "Drawn latch slower than its schematic"), so the spines were moved a unit apart.

## Runs

`signoff extract signoff/tw_latch.toml` and `signoff sim signoff/tw_latch.toml latch_own` at the three corners on 2026-12-25 for each layout, and ngspice runs of the latch_own deck with the input levels swept and groups of capacitors removed from the extracted netlist, in folders that were not kept. The figures after the fix come from the sign-off run's own netlists.
