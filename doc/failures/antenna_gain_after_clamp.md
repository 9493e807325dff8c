# Antenna gain after the field clamp

The field clamp on rfin loads the antenna tank and took about 1 percent off the peak at rfin. In the sign-off run of 2026-12-24 that followed it, the detect bench measured 14.84 to 14.89 mV and 49.49 to 49.57 mV, and stimulus_peak15 and stimulus_peak50 missed their 1 percent band.

The bench sets the EMF as the stated peak over the antenna's gain, so the gain in benches/antenna.spice had to go down. A first change raised it to 17.54 and moved the peaks further off, to 14.67 and 49.08 mV. The gain is now 17.21, and the detect bench measures 14.97 to 15.03 and 50.02 to 50.11 mV.

The figures come from the sign-off runs of 2026-12-24 and from `signoff sim signoff/teawake.toml detect --corner slow,fast` the same day, on the extracted tw_ota with the other blocks on their schematics.
