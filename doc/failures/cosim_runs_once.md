# Icarus under d_cosim runs once per ngspice process

The first chain decks calibrated the antenna's EMF with an `.ac` run at the active operating point, then used `alterparam` and `reset` before the transient. Every transient after the first analysis printed "This VVP simulation has already run and can not be reused", and the qualifier's d_cosim instance came up with no ports (input counts 3/0), so wake never moved. A plain `.ac` or `op` ahead of the transient does the same, with or without `reset`.

The cause is that the Icarus run-time behind `simulation="ivlng"` starts its simulation once per process, at the first analysis that touches the d_cosim instance.

The fix is one transient per chain deck and no analysis before it. The tank's gain from EMF to the peak at rfin is a parameter of benches/antenna.spice. `.ac` runs of the tank on tw_det alone give 18.39 to 18.46 over the three corners, but the first transient with that value put only 46.9 mV on rfin for a stated 50 mV, because the trapezoidal rule at the decks' 5 ns step shifts the tank's resonance by about 1 percent, which at Q 20 costs 6 percent of the gain. The parameter is therefore the transient's own gain, 17.28, from the wakeup bench at typical, each chain deck prints the peak it measured at rfin, and the project's rows `stimulus_peak15` and `stimulus_peak50` hold that peak within 1 percent of its stated value. The wakeup bench releases pd four times in one transient in place of four runs.

The .ac gains come from `signoff sim` runs of a tank-only deck on tw_det at the three corners, on the schematic, on 2026-12-23. The 46.9 mV and 17.28 come from `signoff sim` of the wakeup bench at typical on the schematic on the same day, and the held peaks (14.93 to 15.11 mV and 49.83 to 49.91 mV) from the CI sign-off run of 2026-12-24.
