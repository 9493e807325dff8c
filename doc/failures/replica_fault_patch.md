# Replica fault patch left behind by the redrawn detector sheet

The clean-clone CI run of f0fead9 on 2026-12-24 ended in SIGNOFF FAIL, with every row as before but the replica fault not applied. Its patch no longer matched xschem/tw_det.sch. The patch had changed the label on the drain pin of the fourth replica unit MKR4 from vdr to vss, but the sheet had since been regenerated as a drawn circuit, and MKR4's drain now reaches the vdr line by a wire.

The patch now replaces that wire with a vss label at the drain, so the unit still sinks nothing and the circuit is the same fault as before. On a patched copy of c7a10b9 the netlist shows MKR4's drain on vss, and `signoff sim signoff/teawake.toml detector --corner typical` reads -13.28 mV on detector_offset_sign against its -12 mV bar, on the extracted core. The clean-clone CI run of c7a10b9 catches all four faults and ends in SIGNOFF OPEN.

A sheet that a script regenerates can move any net from a label to a wire, so a fault patch on such a sheet should be checked by the sign-off after each regeneration.
