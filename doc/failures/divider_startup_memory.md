# Start-up memory of the 10 MOhm divider

With the divider at 10 MOhm and its 11.3 pF fb capacitor to vss, fb followed vdr through 500 kOhm with a 5.6 us time constant while the detector came up after power-down. At slow, out ran to the rail and read "above" for 15 decisions after the 8 that the qualifier ignores, with no field.

The fb capacitor now goes to vdr, so fb follows vdr as it rises, and the qualifier ignores 16 decisions in place of 8. A 2.5 pF capacitor to vdr left one wrong decision at slow, but it raised the noise at 500 kHz to 57.6 nV/rtHz at fast and the residual's slope to -58 uV/MHz, because the input chopper's charge no longer split alike on the two inputs, so the matched 11.3 pF was kept.

The figures come from `signoff sim` runs of the wakeup, noise and law benches on the schematic while designing, on 2026-12-24. With the fix the wakeup bench reads no wrong decision after the ignored ones at all three corners.
