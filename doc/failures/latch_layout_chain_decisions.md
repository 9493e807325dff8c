# Drawn latch in the chain's latch bench at fast

## Failure

With the extracted tw_latch, the chain's latch bench gives 2 wrong decisions at fast, where the schematic gave none. Typical and slow stay at 0, and the latch's own row, with ideal inputs and no filters, reads 0 at every corner. The wrong decisions are the two checked ones of the -2 mV level that follows the +10 mV level, in the bench's first copy of the latch. The second copy, whose inputs are swapped and which sees +2 mV after -10 mV, decides right.

## Cause

The drawn latch carries 21 fF of wiring on each output and 26 to 27 fF on each mid node, against the schematic's estimates of 4 and 2 fF, with midn 0.6 fF above midp. A capacitor added to midp in the extracted netlist of the fast run moves the error rather than removing it.

| Added to midp | Wrong decisions | Copy that errs at the -2 mV level after +10 mV |
| --- | --- | --- |
| none | 2 | first |
| 0.3 fF | 2 | second |
| 0.45 fF | 2 | second |
| 0.6 fF | 2 | second |
| 0.6 fF on midn instead | 2 | first |

The trip point is therefore close enough to 2 mV at fast that a third of a femtofarad decides which copy errs. The copies differ in the source behind each input, 10 kOhm and 10 pF on the out side against 40 kOhm and 11 pF on the vdr side, and in the sign of the level before. Neither a static offset nor a memory of the last decision alone fits all four levels, and the runs did not separate the two. Balancing the mid nodes' wiring is not enough, and the node capacitances that also slowed the latch (see "Drawn latch slower than its schematic") are the likely lever.

## Fix

None yet. The row latch_decisions stands in signoff/pending with its figure, after this first attempt, which is analysis only. A shorter NMOS region and shorter spines, which cut the mid and output wiring, come next, with the trip point read at each corner in both copies.

## Runs

`signoff sim signoff/teawake.toml latch --corner fast --samples 0` and the same at slow on 2026-12-25 with tw_det, tw_latch, tw_bias and tw_ota extracted, and ngspice runs of the fast run folder's deck with one capacitor added to the extracted tw_latch, in folders that were not kept.
