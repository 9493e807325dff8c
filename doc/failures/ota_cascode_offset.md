# Unchopped cascode mismatch in the residual offset

A first OTA gave a residual offset sigma of 58 uV. Mismatch in the unswitched cascodes is not chopped, and it reached the output through the drain conductance at the folding nodes and the mirror's drains. Larger cascodes, a pair length of 1.5 um and more saturation margin in the mirror brought the residual to between -15 and 96 uV (mean less and plus three sigma of 30 samples) at typical, with the detector's 11.3 pF source capacitors.

Driving the demodulating and mirror choppers make-before-break was also tried, and it tripled the residual's slope against chopping frequency, so both choppers break before they make.

The figures before the fix come from `signoff sim` runs of the offset bench on the schematic while designing, on 2026-12-23, whose folders were not kept. The figures after it come from the CI sign-off run of 2026-12-24 on the schematic (`.ci/run` on a clean clone).
