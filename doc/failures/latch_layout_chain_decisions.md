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

## Attempt 2

The second drawing keeps every device and unit of the first and changes the floorplan and the wiring. From the bottom up the rows are as follows.

| Region | Row | Units, left to right |
| --- | --- | --- |
| NMOS | NMOS cross-coupled pair with detect and hold | M16 M14 M12, dummy, M5A M6A M6B M5B, dummy, M13 M15, dummy |
| NMOS | reset switches | M9 M7 M8 M10 |
| PMOS | PMOS cross-coupled pair | dummy, M3A M4A M4B M3B, dummy |
| PMOS | input pair, lower row | dummy, M1A M2A M2B M1B, dummy |
| PMOS | input pair, upper row drawn upside down | dummy, M2C M1C M1D M2D, dummy |
| PMOS | tail switch and precharge | dummy, MT, M11 |

### What changed

The upper row of the input pair is drawn upside down by a new helper at the end of the shared drawing helpers, so that the drains of both rows meet in one channel between them and the mid nodes end there instead of above the upper row. Each row keeps its own mid and tail buses in that channel, since a stub from below and one from above at the same place must not overlap, and a bare vdd bus parts the two sets. The channel's pitch is 0.8 um. The first try of this change shared one set of buses between the rows and shorted midp to midn.

The reset switches now sit at the top of the NMOS region, so the mid spines stop there, and the detect and hold devices join the NMOS cross-coupled row, whose out buses their gates share. That row takes the pitch of the PMOS cross-coupled row, so that the out spines pass both rows in gaps between an outn and an outp stripe. The mid spines run in the gaps between M1 and M2 units of the input pair and over the dummies of the PMOS cross-coupled row, and the tail spine runs on the axis. The buses of a pair are now equal in length within each channel rather than over the whole block, which keeps the long gate buses of the NMOS row from stretching every out bus. The stripes of the input pair, the cross-coupled pairs and the out resets carry metal1 only on the half towards their bus.

The bus orders were then set for balance. outn and outp each have one static bus beside them (pd or vss), decb lies beside outn as dec beside outp, and midp lies at the bottom of both channels that the mid nodes share with the outs, which left the mid nodes' totals closer than alternating them. Finally the midn spine runs 2.4 um past its last bus. Without this trim the extracted latch, with ideal inputs at fast, favoured outn by more than 0.375 mV after a decision for outn, and the chain's bench decided the second copy's +2 mV wrong. With it the trip point lies within 0.125 mV of zero after a 10 mV decision of either sign, as it did for the first drawing.

### Wiring

| Net | First drawing | Attempt 2 |
| --- | --- | --- |
| outp | 21.11 fF | 20.57 fF |
| outn | 21.12 fF | 20.54 fF |
| midp | 26.35 fF | 20.78 fF |
| midn | 26.96 fF | 20.97 fF |
| tail | 52.18 fF | 46.48 fF |

midn carries 0.19 fF more than midp, mostly from the trim. The block is 41.2 um by 75.4 um against 77.7 um before, and its total wiring stays at 404 fF.

### Results

The chain's latch rows, with tw_latch extracted:

| Corner | latch_decisions, before | after | latch_hold, before | after | latch_resolve, before | after |
| --- | --- | --- | --- | --- | --- | --- |
| typical | 2 | 0 | 0 | 0 | 42.2 ns | 36.2 ns |
| slow | 0 | 0 | 0 | 0 | 82.9 ns | 74.6 ns |
| fast | 2 | 1 | 0 | 0 | 38.6 ns | 34.2 ns |

The first drawing gave 2 wrong decisions at typical in these runs, where "Failure" above reads 0. The resolve time keeps 25 ns of margin at slow.

The trip point below comes from the bench's deck with its input networks and both copies, each small level following 10 mV of the other sign as in the bench, in steps of 0.25 mV. The figure is the interval in which the decision changes, for the case that the bench finds hardest: the first copy at a negative level after +10 mV and the second copy at a positive level (at its own inputs) after -10 mV. In the other direction every copy decided right at the smallest level tried, 1 mV at typical and slow and 1.5 mV at fast.

| Corner | Copy | First drawing | Attempt 2 |
| --- | --- | --- | --- |
| typical | first | -2.25 to -2.0 mV | -1.75 to -1.5 mV |
| typical | second | inside ±1 mV | +1.0 to +1.25 mV |
| slow | first | -1.25 to -1.0 mV | inside ±1 mV |
| slow | second | inside ±1 mV | inside ±1 mV |
| fast | first | -2.5 to -2.25 mV | -2.25 to -2.0 mV |
| fast | second | +1.75 to +2.0 mV | +1.75 to +2.0 mV |

The latch offset sigma at typical over 30 samples reads 1.43 mV against 2.16 mV for the first drawing. The extracted netlist lists its devices in a new order, so the two sets are not paired samples (see "Mismatch comparisons" under the repairs from the review of the built macro).

### Why fast is still not met

At fast the two copies' trip points lie about 4 mV apart in both drawings (4.0 to 4.75 mV before, 3.75 to 4.25 mV after), and each copy favours the sign of its previous decisions. With ideal inputs the same latch favours neither sign by more than 0.125 mV, so the memory lies in the input networks that the kick of each evaluation charges. An offset trim moves both trip points together and cannot bring both inside 2 mV with margin. The schematic itself, on a staircase of small levels at fast, changes its decision between -1.25 and -1.5 mV in the first copy and between +1.5 and +1.75 mV in the second, and on the same staircase the first drawing's netlist with every wiring capacitor of the mid nodes and outputs removed gave -1.5 to -1.75 mV and +1.25 to +1.5 mV. Cutting the mid nodes' wiring by a fifth narrowed the gap by 0.25 to 0.5 mV. Removing groups of capacitors from the extracted netlist (all of tail, tail to the inputs, tail to the mid nodes, done and tailgate) moved the fast count between 0 and 2 with no trend, so the count at fast stays on a knife edge.

### Runs

`signoff run signoff/tw_latch.toml -j 2` (SIGNOFF PASS), `signoff sim signoff/teawake.toml latch --corner C --samples 0 -j 1` at the three corners and `signoff sim signoff/teawake.toml latch_offset --corner typical -j 2` on 2026-12-25, the same for the first drawing from a copy of the project at commit fbcea9e, and ngspice runs of the latch and latch_own run folders' decks with the input levels changed and with capacitors added or removed, in folders that were not kept.
