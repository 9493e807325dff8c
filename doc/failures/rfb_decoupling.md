# rfb decoupling too small for rfin's real capacitance

12.2 pF on rfb left 13 percent of the carrier on rfb, against the 10 percent that keeps MR's rectification small (design review, finding 1), because rfin's capacitance is about 1.6 pF and not 1.2 pF. rfb now carries nine nfet gate capacitors, about 18 pF, and the carrier on rfb is 8.6 percent of that on rfin in the detector bench at typical.

With the drains of MD and MR left floating in power-down, a 1 V field put 1.97 V across MD's gate and drain at the fast corner. The drains are now tied to vss in power-down as well as opened, which brings it to 0.95 V.

The figures before the fix come from `signoff sim` runs of the detector and field bench on the schematic while designing, on 2026-12-23, whose folders were not kept. The figures after it come from the CI sign-off run of 2026-12-24 on the schematic (`.ci/run` on a clean clone). The 8.6 percent and the 0.95 V are the CI run's figures at typical and at fast.
