# Chopper clocks coupled into the drawn core

The first extraction of the drawn tw_ota gave a residual offset of 2.1 mV at 250 kHz and a slope of 8670 uV/MHz at typical, against 2.3 uV and -10 uV/MHz for the schematic, while its offset with the choppers held was only 4 uV. The metal3 trunk of c1b ran beside the diode node's and c2b beside out's, 11.2 fF each, and the choppers rectify any clock edge that couples into a node they switch or that feeds the mirror. Reordering the trunks left 0.1 to 0.3 fF from the clocks onto the gate and folding nodes, which still gave -181 uV/MHz. Removing only the clock capacitors from the extracted netlist brought the slope back to -9 uV/MHz, which located the cause.

The clock trunks now run on metal4 over a vss-tied metal3 shield with vss guards at their sides, and the supply buses in each channel guard the clock buses to their trunks. Every clock capacitance onto the gate, input, folding and cascode-source nodes is now 0.026 to 0.044 fF, partly inside the kit's own device cells, and the law bench on the extracted core reads -7.2, -11.5 and -14.5 uV/MHz at slow, typical and fast.

The figures come from `signoff sim signoff/teawake.toml law` and `offset` runs on the extracted core on 2026-12-24, and from ngspice runs of the law deck with capacitors removed from the extracted netlist, whose folders were not kept.
