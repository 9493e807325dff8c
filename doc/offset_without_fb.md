# Offset without the fb capacitance

tw_amp puts 11.3 pF from fb to vdr, equal to the source capacitor on vdm, so that the input chopper's charge splits alike on both inputs. A lead capacitor across the upper string of the divider cancels the pole that this capacitance would make with the string. The design review of the plan asked for the offset run with and without that capacitance (finding 5). This note records both.

## The run

`make offset-without-fb JOBS=5` runs the offset bench's 30 mismatch samples at slow, typical and fast twice. The first run uses the bench's own deck. The second swaps in benches/offset_without_fb.sp, which builds the amplifier from the extracted tw_ota core and a divider of the same 20 res_high_po units, with neither the fb capacitor nor the lead capacitor. Everything else in the deck is the offset deck's. The run was made on 2026-12-24 on the tree of commit 602e471, with the make-before-break demodulator landed. The amplifier is the extracted core and the other blocks are schematics. Both decks have since been rebuilt around the drawn latch, clocked by tw_clkgen, with tw_det as the source ("Residual offset from the latch's kick"), and the comparison of the 30 samples has not been run again on them. A single run without mismatch at fast on the drawn latch read 214.2 uV of residual without the fb capacitance against -3.3 uV with it (`signoff sim signoff/teawake.toml offset -D offset_deck=offset_without_fb --corner fast --samples 0`, 2026-12-25).

## Results

Residual is the mean of out - vdr over ten chopper periods referred to the input. The sampled figures are the latch's mid-phase samples of the worse phase. Mean and sigma come from the 30 samples, and nominal is the run with no mismatch.

| Corner | fb capacitance | Residual nominal | Residual mean | Residual sigma | Sampled c1 sigma | Sampled c2 sigma | offset_residual | offset_sampled worse |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| slow | with | 2.2 uV | 6.5 uV | 28.3 uV | 60.1 uV | 72.6 uV | 91.3 uV | 229 uV |
| slow | without | 13.2 uV | 17.3 uV | 29.0 uV | 89.9 uV | 107.1 uV | 104.4 uV | 347 uV |
| typical | with | 2.9 uV | 4.8 uV | 19.1 uV | 72.4 uV | 82.2 uV | 62.0 uV | 258 uV |
| typical | without | -10.9 uV | -8.9 uV | 20.8 uV | 117.2 uV | 132.0 uV | -71.2 uV | 398 uV |
| fast | with | 4.3 uV | 5.7 uV | 16.7 uV | 81.4 uV | 89.7 uV | 55.7 uV | 284 uV |
| fast | without | -22.3 uV | -20.9 uV | 18.0 uV | 135.5 uV | 147.7 uV | -74.8 uV | -450 uV |

The last two columns give each row's mean plus or minus 3 sigma, whichever is larger, against 200 uV.

## What the capacitance buys

The matched capacitance cuts the nominal residual by a factor of 3 to 6, to 2 to 4 uV, and its sign no longer changes between corners. It moves the residual's sigma by under 2 uV, since that sigma is set by the switches' and the pair's mismatch. Without it the mid-phase samples spread 1.5 to 1.7 times wider. Why they do was not studied. offset_residual is met either way, and offset_sampled misses either way (pending, "Mid-phase samples at fast"). The capacitance is kept.
