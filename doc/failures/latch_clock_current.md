# Clock generator and latch above their current line

The row clock_latch_current holds tw_clkgen and tw_latch, with the 500 kHz clock running and the chopper loads of the three choppers, within the 0.5 uA line for latch, clock and qualifier in the Budgets section of the teawake architecture. On the schematic it read 571 nA at typical and 807 nA at fast, in `signoff sim signoff/teawake.toml clkgen` at each corner. At slow it read 283 nA.

The first attempt shortened the latch's lvt input pair from W 48 L 1.5 to W 16 L 1. That raised the offset sigma to 4.30 mV at typical against 3 mV, as the design failure note "Latch offset and decisions at 1.8 V and above" records, and the pair stayed as it was.

## Where the charge went

The clkgen deck was copied with each cell of tw_clkgen and tw_latch on a supply ammeter of its own, ammeters in series with the chopper loads, lclk, the qualifier load and the two latch inputs, and separate returns for the latch's reset switches. Each copy reproduced the bench's block current to 0.02 nA. The charge on a load is the range of its integrated current over each chopper period, so that ringing in the ammeter current does not count. The figures are on the schematic, over the bench's eight clock periods from 18 to 34 us.

| Share | Charge at typical | Part | Charge at fast | Part |
| --- | --- | --- | --- | --- |
| latch input pair channel, dumped by the mid-node reset | 501 fC | 44 % | 785 fC | 49 % |
| latch mid, tail and output nodes | 293 fC | 26 % | 373 fC | 23 % |
| latch clock gate and reset net | 70 fC | 6 % | 79 fC | 5 % |
| latch output NOR stage and hold latch | 12 fC | 1 % | 19 fC | 1 % |
| chopper gate loads and their routes | 95 fC | 8 % | 106 fC | 7 % |
| phase drivers, own charge | 17 fC | 2 % | 23 fC | 1 % |
| pd gate and clkg inverter, with the qualifier's 20 fC | 55 fC | 5 % | 90 fC | 6 % |
| divider flip-flop | 37 fC | 3 % | 47 fC | 3 % |
| non-overlap NOR pair | 17 fC | 1 % | 29 fC | 2 % |
| current-starved delay | 27 fC | 2 % | 42 fC | 3 % |
| latch clock buffer | 19 fC | 2 % | 22 fC | 1 % |
| total | 1143 fC | | 1615 fC | |

At 2 us a period, 1000 fC is the 500 nA line. The latch took 77 % of the charge at both corners, and nine tenths of the latch's charge came through its tail switch. The switch pulled the tail to vdd in every evaluation, so the input pair sat in triode with its whole channel formed, about 0.4 pC a device at fast, and the mid-node reset dumped that channel to ground each period. The whole clock generator took 359 fC at fast, less than the 615 fC by which the block stood above its line there, so the cut had to come from the latch.

## Attempts

Attempt two opened the tail once the decision was made. A nand3 of lclk, setb and clearb drove the tail switch, so that it opened as soon as either output NOR fell. The tail stopped at 1.53 V at fast and the tail charge fell from 1158 to 499 fC. The winning output then sat at the tail's 1.53 V for the rest of the evaluation, and the NOR on it drew 108 fC of crowbar current from its hvt pfet. The block read 538 nA at fast, and the attempt was not kept.

Attempt three gives the outputs only nfet gates. A precharged node done, pulled low by an nfet on each output, opens the tail, and the hold latch is a pair of inv_1 keepers set and cleared by nfets on outp, outn and pd. With the W 2 L 0.5 tail switch the block read 493 nA at fast in a hand-run deck, too close to the line. The tail switch is now W 0.42 L 1, whose small current leaves the tail at 1.2 to 1.3 V when it opens. Now the channel charge of the pair is 36 fC at typical and 106 fC at fast, and the latch takes 222 and 323 fC a period. This attempt is kept.

| Attempt | Row | Corner | Figure | Limit | Source |
| --- | --- | --- | --- | --- | --- |
| one, pair W 16 L 1 | latch_offset_sigma | typical | 4.30 mV | 3 mV | "Latch offset and decisions at 1.8 V and above" |
| two, tail opened by the NOR stage | clock_latch_current | fast | 538 nA | 500 nA | hand-run clkgen deck |
| three, with the W 2 L 0.5 tail switch | clock_latch_current | fast | 493 nA | 500 nA | hand-run clkgen deck |
| three, kept | clock_latch_current | typical | 247 nA | 500 nA | `signoff sim` clkgen |
| three, kept | clock_latch_current | fast | 343 nA | 500 nA | `signoff sim` clkgen |
| three, kept | clock_latch_current | slow | 191 nA | 500 nA | `signoff sim` clkgen |

## The other latch and clock rows

The weaker tail slows the decision, and resolve time rose from 11.6 to 35.4 ns at slow. The offset sigma fell at typical and fast, from the 2.23 and 2.70 mV that the note "Latch offset and decisions at 1.8 V and above" gives, probably because the pair now integrates at a lower tail voltage, nearer weak inversion.

| Row | Limit | Typical | Fast | Slow |
| --- | --- | --- | --- | --- |
| latch_decisions | 0 | 0 | 0 | 0 |
| latch_hold | 0 | 0 | 0 | 0 |
| latch_resolve | 100 ns | 16.3 ns | 14.5 ns | 35.4 ns |
| latch_offset_sigma, 30 samples | 3 mV | 2.04 mV | 2.18 mV | 2.12 mV |
| clock_dead_min | 10 ns | 20.6 ns | 17.8 ns | 22.0 ns |
| clock_dead_max | 30 ns | 20.7 ns | 17.9 ns | 23.4 ns |
| clock_delay_current | 50 nA | 16.0 nA | 23.7 nA | 10.1 nA |
| clock_latch_current | 500 nA | 247 nA | 343 nA | 191 nA |

At slow and 1.4 V the latch bench gives no wrong decision, no hold error and 51.7 ns of resolve time. At the crossings, clock_latch_current reads 344 nA at fast_high_passives and 258 nA at slow_high_supply, where it read 810 and 597 nA. latch_resolve reads 28.3 ns at fast_low_supply and 35.5 ns at slow_low_passives, with no wrong decision and no hold error. The macro's supply_active reads 8.82 uA at typical, against 9.17 uA before, and supply_pd reads 0.86 nA. At typical the chain's detect bench gives wake at 70.0 us, the 32nd decision at 69.0 us and no above-threshold decision on the 15 mV burst, at 1.8 and 1.4 V as before, and the wakeup bench meets all its rows with 7.02 us of settling. The threshold bench and the other corners of the chain were not run.

## Commands

All figures are from the schematic of tw_latch and tw_clkgen, on 2026-12-24. The sign-off figures come from `signoff sim signoff/teawake.toml clkgen --corner C` and `latch --corner C` for typical, fast and slow, `latch_offset --corner C --samples 30 -j 2` for the same three, `latch --corner slow --at vdd=1.4`, and `supply`, `detect` and `wakeup` with `--corner typical`, which use the extracted core of tw_ota. The crossings come from `signoff sim crossings/crossings.toml clkgen --corner C --samples 0` and likewise for latch. The charge split and attempts two and three before the tail switch was narrowed come from hand-run copies of the clkgen run folder in build/scratch, each with the run folder's ngspice start-up file, which are not kept.
