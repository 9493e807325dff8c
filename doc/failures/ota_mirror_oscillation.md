# OTA mirror diode loop oscillated at the fast corner

A W=4 L=1 mirror under a W=32 L=4 PMOS cascode rang at 12 MHz at the fast corner after each chopper transition, because the diode loop through the cascode had too little phase margin. The mirror is now W=16 L=4 under a W=16 L=2 cascode, which settles in 100 ns.

A separate false 1 MHz ripple in the offset and law decks came from the trapezoidal rule ringing after every chopper edge. Those decks use gear integration.

The 12 MHz ringing and the 100 ns settling come from transient runs of tw_amp on the schematic at the fast corner while designing, on 2026-12-23, whose folders were not kept.
