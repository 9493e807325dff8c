# Mirror ratios off by narrow-width and binning effects

A pfet mirror of W=0.5 against W=5, meant as 1 to 10, gave about 1 to 2 in tw_det, because the narrow device's threshold shifts. In tw_ota the fingered bias units (W=48 nf=12, W=20 nf=10) gave ratio errors of 10 to 12 percent, because the kit's binned models pick a different bin for the finger width.

The fix is to build every ratio from equal unit devices, each a separate instance of the same width and length. The detector's sinks are 5 and 4 units of W=1.6 L=4 for this reason, and the OTA's tail is 12 separate vbp units.

These ratios come from `signoff sim` runs of the detector and offset benches on the schematic while designing, on 2026-12-23, whose folders were not kept.
