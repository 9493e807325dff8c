# Loop bench without the latch's input filters

The loop bench measures the amplifier's loop gain, phase margin and closed-loop bandwidth with the detector's source impedances on its inputs. Its out and vdr carried only 20 fF each for the latch's gates, while the top cell hangs the latch behind a filter on each node, now 125 kOhm and 2 pF.

## Failure

With the filters on out and vdr, as in the top cell, amplifier_bandwidth reads 29.1, 38.3 and 50.7 kHz at slow, typical and fast against its 40 to 70 kHz, where the bench without them read 40.4 to 69.3 kHz. With the former 500 kOhm filters the bandwidth read 28.2 kHz at slow, so the chain has run below the row's lower bound since the filters went in. The phase margin stays at 96.9 degrees or more.

## Cause

The 2 pF hold capacitor sits behind a resistor whose pole is far above the loop's band, so within the band it adds about half of out's own capacitance.

## Fix

The loop bench now loads out and vdr with the filters and the latch's gates, as the top cell does, so the row reads the bandwidth that the chain has. The model takes its loop bandwidth from this bench and now gets the chain's. The row is listed in signoff/pending. A smaller capacitor on out would bring the bandwidth back, but the latch filter of the mid-phase repair was chosen at today's bandwidth, and the ripple at mid-phase grows with its square, so the two would have to be chosen again together. Detection at 67 us and the mid-phase samples hold at today's bandwidth.

## Runs

`signoff sim signoff/teawake.toml loop --corner typical,slow,fast` on 2026-12-25 with the extracted tw_ota, before and after the change, and the clean-clone sign-off run of ae18c23.
