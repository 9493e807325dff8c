# Residual offset from the latch's kick

The StrongARM latch samples out against vdr through a 125 kOhm and 2 pF filter on each input. Its input pair kicks both inputs twice a cycle, once when it evaluates at mid-phase and once, with the opposite sign, when it is cleared. The latch used to be cleared at lclk falling, which is the clock edge that toggles the chopper phases.

## Failure

The offset bench used to drive vdm and vdr from ideal sources through 35 and 43 kOhm, and loaded out and vdr with the filters and 20 fF in place of the latch, so no kick reached the amplifier. With the amplifier loaded as the top cell loads it, by the clocked drawn latch behind its filters, with tw_det as the source and tw_clkgen making the clocks, offset_residual read 58.5 to 232.8 uV at fast over 30 samples, against 200 uV. Without mismatch a first version of the deck, 60 us long with the antenna's tank in place, read 142.6 uV at fast, 96.9 uV at typical and 37.2 uV at slow.

## Cause

The kick at the clearing arrived at out, at vdr and, through the 11.3 pF from fb to vdr, at the OTA's fb input on every chopper transition, and the chopping turned part of it into offset. At fast without mismatch, in an early copy of the bench with the drawn latch and the antenna's tank, the cases below separate it. Each figure is the residual read from one steady state with every decision below the trip point and from one with every decision above it, referred to the input by a gain of 18.7.

| Case | Every decision below | Every decision above |
| --- | --- | --- |
| latch as built, cleared at lclk falling | 135 uV | 122 uV |
| latch clock held low | 15 uV | 5.7 uV |
| ideal latch clock of 100 ns from mid-phase, cleared 100 ns after evaluating | -17 uV | -27 uV |
| latch cleared as soon as done falls | 6.0 uV | -3.3 uV |

The schematic latch gives about half the drawn latch's figure, 68.8 uV against 142.6 uV at fast in the first version of the deck. A first reading of the bench at ngspice's default reltol of 1e-3 gave figures that moved by over 100 uV with the time step, because each node settled only to about 0.5 mV. At 1e-4 the chop average of out holds within 0.05 mV from a 2 ns to a 20 ns largest step.

## Fix

The latch now clears itself a few nanoseconds after it decides, so both kicks fall at mid-phase, 1 us from either transition. The reset gate is a nand3 of lclk, enable and slowdone, and slowdone follows done through 200 kOhm and 30 fF. A keeper of two minimum nfets, gated by done's inverse and by lclk, holds done low until lclk falls, so that no second evaluation starts. A first keeper gated by tailgate in place of done's inverse pulled done low at lclk rising, before tailgate had fallen, so the latch never evaluated (a hand-edited copy of the extracted latch at typical). The delay keeps the winning output up while the hold stage is written. With the reset following done at once, the schematic lost 4 to 15 of 30 alternating decisions at each corner, and with 50 kOhm it wrote every one of 2 and 10 mV at slow, at 1.4 V and at fast. A first delay of 0.2 pF raised the latch's charge from 216 to 625 fC a decision at typical, since the capacitor is charged once a cycle, and 30 fF leaves 286 fC.

| Row | Corner | Before | After | Limit |
| --- | --- | --- | --- | --- |
| offset_residual, drawn latch, 30 samples | fast | 58.5 to 232.8 uV | -53.4 to 50.7 uV | within 200 uV |
| offset_residual, drawn latch, 30 samples | typical, slow | | -67.3 to 48.3, -113.4 to 65.0 uV | within 200 uV |
| offset_sampled_c1 and _c2, drawn latch, 30 samples | slow, the worst | | -172.5 to 123.9, -110.0 to 95.0 uV | within 200 uV |
| offset_residual, drawn latch, no mismatch | fast, typical, slow | 142.6, 96.9, 37.2 uV (first version of the deck) | -3.3, -11.0, -25.7 uV | |
| latch_decisions, schematic, with eight alternating decisions | typical, slow, fast | | 0, 0, 0 | 0 |
| latch_resolve, schematic | typical, slow, fast | 15.5, 31.7, 15.0 ns | 14.9, 32.0, 13.4 ns | at most 100 ns |
| latch charge a decision, schematic | typical, slow, fast | 216, 161, 307 fC | 286, 218, 409 fC | |
| clock_latch_current, schematic latch | fast | 344.5 nA (sign-off run of 3cb1401) | 386.7 nA | at most 500 nA |
| latch_offset_sigma, schematic, 30 samples | typical | 2.02 mV (sign-off run of 3cb1401) | 2.03 mV | at most 3 mV |
| latch_own_decisions, drawn latch alone | three corners | 0 | 0 | 0 |
| latch_decisions, drawn latch, hand-run copy of the latch bench | typical, slow, fast | 0, 0, 1 (second drawing, earlier record) | 0, 0, 0 | 0 |
| latch_resolve, drawn latch, the same copy | typical, slow, fast | | 33.8, 73.9, 27.7 ns | at most 100 ns |

The drawn latch keeps its area of 3105 um2, and its wiring grows from 404.4 to 426.1 fF, mostly on slowdone, done and doneb. No new wire comes within 2 um of inp, inn, midp, midn, outp or outn. The figures after the fix on the drawn latch come from the clean-clone sign-off run of 646460e, and a `signoff sim` run of the offset bench at fast on the same netlists gave the same 30 samples. Before the redraw, the extracted latch with the new devices added to its netlist by hand had read -2.8, -10.7 and -25.4 uV without mismatch at fast, typical and slow.

## Paired samples

The bench first instantiated the latch before tw_bias, and its 30 samples at fast read 77.3 to 216.7 uV with the latch as it was. That set is not paired with the others. The offset bench now instantiates the drawn latch last, so a change to it re-deals no other block's draws, and the before and after sets at fast differ only in the latch's own draws, since its extracted netlist lists new devices. The schematic latch's reset gate grew from a nand2 to a nand3, so in latch_offset, with one latch, the input pair, the cross-coupled pairs and the reset switches keep their draws and the devices after the reset gate do not. The two latch_offset_sigma figures are therefore only partly paired. In the top cell tw_latch comes before the filters, the qualifier and tw_bias, so the chain's mismatch sets before and after this change are not paired.

## Runs

Besides the sign-off run, the figures come from `signoff sim signoff/teawake.toml offset --corner CORNER --samples N`, and from the latch, latch_offset and clkgen benches in the same way, on 2026-12-25, the latch bench before the change in a worktree of 3d8ceac, on the extracted tw_ota and tw_bias with the latch named in each row, in folders of the worktree's build/scratch that were not kept. The cases of the cause table and the delay trials ran as copies of the offset and latch decks in the same folders.
