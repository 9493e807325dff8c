# Residual offset from unequal cascode drains

The first chain's residual offset grew with chopping frequency by -13.9 uV/MHz at slow, 32.6 at typical and 43.5 at fast, while its input spikes accounted for 1.2 to 7.4 uV/MHz. The two unswitched NMOS cascodes had their drains on the PMOS mirror's diode node (vdd less one source-gate voltage, 0.39 V at slow and 0.94 V at fast) and on out (near vdr), so their sources differed by a few millivolts. Every chopper transition moved the folding nodes between those two sources, and the charge this took was not chopped. Driving the old amplifier's inputs at 0.70 V, where out meets the diode node at typical, cut the slope from 32.6 to 4.7 uV/MHz, which confirmed the mechanism.

The mirror now sits at the folding sinks, whose diode node is a sink's gate-source voltage plus its degeneration drop (0.58 to 0.60 V over the corners), and the detector puts vdm and vdr within 20 mV of it. The slope is -5.6, -10.3 and -18.0 uV/MHz at slow, typical and fast on the schematic.

The first-chain figures come from `signoff sim` runs of the law bench on the schematic while designing, on 2026-12-24, whose folders were not kept. The figures after the fix come from `signoff sim signoff/teawake.toml law` at each corner on the schematic on the same day.
