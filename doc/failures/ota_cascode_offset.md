# Unchopped cascode mismatch in the residual offset

A first OTA gave a residual offset sigma of 58 uV. Mismatch in the unswitched cascodes is not chopped, and it reached the output through the drain conductance at the folding nodes and the mirror's drains. Larger cascodes, a pair length of 1.5 um and more saturation margin in the mirror brought the residual to 38 plus or minus 14 uV (three sigma) at typical.

Driving the demodulating and mirror choppers make-before-break was also tried, and it tripled the residual's slope against chopping frequency, so both choppers break before they make.
