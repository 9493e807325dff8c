# Figures on the schematics

Written by make schematic-column on the tree of 531af77 on 2026-12-25, every block on its schematic. The table is the one that signoff sim wrote.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| WAKE after the start of a 50 mV-peak burst, typical corner alone | at most 100 | 68.005 | us | typical | 68.005 | 68.005 | met on the schematic |
| WAKE after the start of a 50 mV-peak burst | at most 100 | 68.006 | us | slow | 68.005 | 68.006 | met on the schematic |
| 32nd consecutive above-threshold decision after the start of a 50 mV-peak burst | at most 100 | 67.002 | us | slow | 67.002 | 67.002 | met on the schematic |
| above-threshold decisions during a 15 mV-peak burst held for 100 us | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| 32nd consecutive above-threshold decision for a 50 mV-peak burst at 1.4 V | at most 100 | 69.002 | us | fast vdd=1.4 | 67.002 | 69.002 | met on the schematic (stretch) |
| above-threshold decisions during a 15 mV-peak burst at 1.4 V | at most 0 | 0 |  | typical vdd=1.4 | 0 | 0 | met on the schematic (stretch) |
| threshold sigma, 30 mismatch samples at 1.5 V, slow, 0 C | at most 1 | 0.5822 | mV | slow, sigma of 30 samples | 0.5822 | 0.5822 | met on the schematic |
| threshold sigma, stretch | at most 0.6 | 0.5822 | mV | slow, sigma of 30 samples | 0.5822 | 0.5822 | met on the schematic (stretch) |
| residual amplifier offset after chopping, mean plus and minus 3 sigma of 30 samples | at least -200, at most 200 | -60.512 | uV | slow, 3sigma of 30 samples | -60.512 | 58.244 | met on the schematic |
| residual offset over chopping frequency, divided by twice the injected spike times its time constant | at least 0.5, at most 2 | 1.1322 |  | slow | 1.1322 | 1.142 | met on the schematic |
| amplifier input white noise at 500 kHz, .noise estimate with the choppers static | at most 60 | 49.785 | nV/rtHz | slow | 46.92 | 49.785 | met on the schematic |
| phase margin of the gain-of-20 loop, worse chopper state | at least 60 | 97.1 | deg | slow | 97.1 | 97.972 | met on the schematic |
| bias current within 10 percent of final after power-down release | at most 10 | 4.6241 | us | slow | 2.3225 | 4.6241 | met on the schematic |
| bias current within 10 percent of final after a 100 us supply ramp ends | at most 10 | 0 | us | typical | 0 | 0 | met on the schematic |
| power-down release to the first decision after which all are correct, 50 mV burst present | at most 40 | 9.0208 | us | slow | 5.0202 | 9.0208 | met on the schematic |
| active supply current at 1.8 V, 27 C, typical | at most 12 | 8.7887 | uA | typical | 8.7887 | 8.7887 | met on the schematic |
| power-down supply current at 1.8 V, 27 C, typical, clock running | at most 50 | 0.93433 | nA | typical | 0.93433 | 0.93433 | met on the schematic |
| model threshold against the transistors, at the detector output | at most 0.5 | 0.057341 | mV | typical | -0.28318 | 0.057341 | met on the schematic |
| self-checking qualifier bench around the model, failed checks | at most 0 | 0 |  | typical | 0 | 0 | met |
| unknown outputs after reset in Icarus | at most 0 | 0 |  | typical | 0 | 0 | met |
| routing and DRC violations of the qualifier in the stock OpenROAD flow | at most 0 | 0 |  | typical | 0 | 0 | met |
| worst setup slack at the slow and fast corners, 5 percent derate | at least 0 | 495.86 | ns | typical | 495.86 | 495.86 | met |
| worst hold slack at the slow and fast corners, 5 percent derate | at least 0 | 0.2033 | ns | typical | 0.2033 | 0.2033 | met |
| closed-loop bandwidth of the amplifier with the detector's source impedances, chopper phase c1 | at least 40, at most 70 | 29.13 | kHz | slow | 29.13 | 50.771 | missed on the schematic |
| bias current within 10 percent of final after power-down release, each of 30 mismatch samples | at most 10 | 5.2093 | us | slow sample 1 | 4.3574 | 5.2093 | met on the schematic |
| lowest feedback factor from out to fb up to 400 kHz against its value at 100 Hz, worse chopper state; a pole at fb at or below 400 kHz reads -3 dB or lower | at least -3 | -0.32019 | dB | slow | -0.32019 | -0.24131 | met on the schematic |
| closed-loop gain from vdm - vdr to out - vdr at the nodes, out at vdr, choppers static | at least 18, at most 22 | 18.531 |  | slow | 18.531 | 18.727 | met on the schematic |
| closed-loop gain with out at vdr - 0.15 V, so the output stack is saturated there | at least 18, at most 22 | 18.518 |  | slow | 18.518 | 18.621 | met on the schematic |
| closed-loop gain with out at vdr + 0.25 V, so the output stack is saturated there | at least 18, at most 22 | 18.532 |  | slow | 18.532 | 18.736 | met on the schematic |
| the difference at the latch inputs, after their filters, at the mid-phase sample in phase c1, referred to the input, mean plus and minus 3 sigma of 30 samples | at least -200, at most 200 | -116.32 | uV | slow, 3sigma of 30 samples | -116.32 | 107.04 | met on the schematic |
| the difference at the latch inputs, after their filters, at the mid-phase sample in phase c2, referred to the input, mean plus and minus 3 sigma of 30 samples | at least -200, at most 200 | 104.27 | uV | slow, 3sigma of 30 samples | -98.402 | 104.27 | met on the schematic |
| phase margin of the gain-of-20 loop, worse chopper state, each of 5 mismatch samples | at least 60 | 97.875 | deg | fast sample 5 | 97.875 | 98.07 | met on the schematic |
| slope of the residual offset against chopping frequency with nothing injected | at least -10, at most 10 | 0.98846 | uV/MHz | fast | -0.74938 | 0.98846 | met on the schematic |
| lowest unit current once the start-up kick has ended, over its final value, worse of pd release and supply ramp and of the vbn and vbp monitors | at least 0.5 | 0.66809 |  | slow | 0.66809 | 0.98347 | met on the schematic |
| lowest unit current once the start-up kick has ended, over its final value, each of 30 mismatch samples | at least 0.5 | 0.61922 |  | slow sample 6 | 0.61922 | 0.83768 | met on the schematic |
| rise of vdm at a 50 mV peak less the threshold rise | at least 0 | 3.1965 | mV | fast | 3.1965 | 7.0326 | met on the schematic |
| threshold rise less the rise of vdm at a 15 mV peak | at least 0 | 4.7242 | mV | slow | 4.7242 | 6.3411 | met on the schematic |
| vdm - vdr with no carrier, negative so that no field reads below the threshold | at least -12, at most 0 | -6.789 | mV | fast | -6.789 | -5.4898 | met on the schematic |
| largest gate-drain voltage of MD with a 1 V peak field in power-down | at most 1.95 | 0.67559 | V | fast | 0.67559 | 0.67559 | met on the schematic |
| largest gate-drain voltage of MD with a 1 V peak field, powered up | at most 1.95 | 1.8626 | V | fast | 1.8626 | 1.8626 | met on the schematic |
| smallest ratio of a code's threshold peak to the peak of the code below | at least 1.15 | 1.2047 |  | fast | 1.2047 | 1.2054 | met on the schematic |
| no-field offset over UT ln(10/9) at code 00 | at least 0.9, at most 1.2 | 1.0384 |  | fast | 1.0384 | 1.0609 | met on the schematic |
| no-field offset over UT ln(10/8) at code 01 | at least 0.9, at most 1.2 | 1.0289 |  | fast | 1.0289 | 1.0452 | met on the schematic |
| no-field offset over UT ln(10/7) at code 10 | at least 0.9, at most 1.2 | 1.0173 |  | fast | 1.0173 | 1.0304 | met on the schematic |
| no-field offset over UT ln(10/6) at code 11 | at least 0.9, at most 1.2 | 1.0047 |  | fast | 1.0047 | 1.0134 | met on the schematic |
| sigma of the detector's no-field offset at code 00, 30 mismatch samples | at most 0.8 | 0.48937 | mV | slow, sigma of 30 samples | 0.48937 | 0.48937 | met on the schematic |
| sigma of the detector's no-field offset at code 01, 30 mismatch samples | at most 0.8 | 0.48956 | mV | slow, sigma of 30 samples | 0.48956 | 0.48956 | met on the schematic |
| sigma of the detector's no-field offset at code 10, 30 mismatch samples | at most 0.8 | 0.48565 | mV | slow, sigma of 30 samples | 0.48565 | 0.48565 | met on the schematic |
| sigma of the detector's no-field offset at code 11, 30 mismatch samples | at most 0.8 | 0.4923 | mV | slow, sigma of 30 samples | 0.4923 | 0.4923 | met on the schematic |
| wrong latch decisions for inputs of 2 and 10 mV of either sign | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| reset half-cycles in which dec moves, both decisions | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| lclk rising to dec at half supply, 2 mV input, worse decision | at most 100 | 35.389 | ns | slow | 15.944 | 35.389 | met on the schematic |
| shortest dead time between the chopper phases, four transitions | at least 10 | 17.589 | ns | fast | 17.589 | 21.897 | met on the schematic |
| longest dead time between the chopper phases, four transitions | at most 30 | 23.262 | ns | slow | 17.82 | 23.262 | met on the schematic |
| supply current of the two current-starved delay stages | at most 50 | 23.647 | nA | fast | 10.043 | 23.647 | met on the schematic |
| clock generator and latch with the 500 kHz clock running and the chopper loads | at most 500 | 345.45 | nA | fast | 191.25 | 345.45 | met on the schematic |
| shortest dead time at 1.4 V | at least 10 | 16.177 | ns | fast vdd=1.4 | 16.177 | 22.472 | met on the schematic (stretch) |
| longest dead time at 1.4 V | at most 30 | 22.915 | ns | slow vdd=1.4 | 16.417 | 22.915 | met on the schematic (stretch) |
| qualifier in ngspice through d_cosim: wake after exactly 32 highs past the 16 ignored, cleared by a miss and by pd | at most 0 | 0 |  | typical | 0 | 0 | met |
| latch input offset sigma, 30 mismatch samples, with the source impedances of out and vdr and the latch input filters | at most 3 | 2.0481 | mV | typical, sigma of 30 samples | 2.0481 | 2.0481 | met on the schematic |
| measured peak at rfin of the 15 mV burst, against the antenna's fixed gain | at least 14.85, at most 15.15 | 14.975 | mV | fast | 14.975 | 14.981 | met on the schematic |
| measured peak at rfin of the 50 mV burst, against the antenna's fixed gain | at least 49.5, at most 50.5 | 50.138 | mV | slow | 50.053 | 50.138 | met on the schematic |
| wake raised before the 50 mV burst starts | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| carrier on rfb over that on rfin, 50 mV field | at most 0.1 | 0.081699 |  | fast | 0.079031 | 0.081699 | met on the schematic |
| above-threshold decisions after the ignored ones, pd released with no field | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| wake raised after a release with no field | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| above-threshold decisions after the ignored ones, pd released with 15 mV present | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| wake raised after a release with 15 mV present | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| wake raised or unknown, above a quarter of the supply, once the supply has passed 0.5 V on a 20 us ramp from 0 V with pd held low and no field | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| above-threshold decisions after the qualifier's ignored ones, same ramp, to 200 us | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| above-threshold decisions after the ignored ones at code 11, field at 0.8 times its threshold peak | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| wake after the field at code 11 steps to 1.2 times its threshold peak | at most 100 | 68.005 | us | typical | 68.005 | 68.005 | met on the schematic |
| above-threshold decisions after the ignored ones at code 00, released into a field at 0.8 times its threshold peak | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| above-threshold decisions at code 00 during a burst at 0.8 times its threshold peak that starts after the ignored decisions | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| wake after the field at code 00 steps to 1.2 times its threshold peak | at most 100 | 68.005 | us | typical | 68.005 | 68.005 | met on the schematic |
| measured peak at rfin of the code 11 field, within 1 percent of 0.8 times 55.5 mV | at least 43.96, at most 44.84 | 44.443 | mV | typical | 44.443 | 44.443 | met on the schematic |
| measured peak at rfin of the code 11 field, within 1 percent of 1.2 times 55.5 mV | at least 65.93, at most 67.27 | 66.858 | mV | typical | 66.858 | 66.858 | met on the schematic |
| measured peak at rfin of the code 00 field, within 1 percent of 0.8 times 24.8 mV | at least 19.64, at most 20.04 | 19.86 | mV | typical | 19.86 | 19.86 | met on the schematic |
| measured peak at rfin of the code 00 field, within 1 percent of 1.2 times 24.8 mV | at least 29.46, at most 30.06 | 29.751 | mV | typical | 29.751 | 29.751 | met on the schematic |
| model threshold against the transistors at code 00, each on a ramp scaled to its own threshold peak | at least -0.5, at most 0.5 | -0.12174 | mV | typical | -0.12174 | -0.12174 | met on the schematic |
| model threshold against the transistors at code 10, each on a ramp scaled to its own threshold peak | at least -0.5, at most 0.5 | -0.23946 | mV | typical | -0.23946 | -0.23946 | met on the schematic |
| model threshold against the transistors at code 11, each on a ramp scaled to its own threshold peak | at least -0.5, at most 0.5 | -0.33649 | mV | typical | -0.33649 | -0.33649 | met on the schematic |
