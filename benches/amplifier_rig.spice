* amplifier benches: supply, power-down drivers, bias, and a detector that sets the input level

vsupply vdd 0 {vdd}

* pd low through a driver's impedance
vpdsource pdsource 0 0
rpd pdsource pd 1k
cpd pd 0 5f
vpdbsource pdbsource 0 {vdd}
rpdb pdbsource pdb 1k
cpdb pdb 0 5f

* tw_bias is instantiated by each deck, after every other instance

* A tw_det with no carrier (its tank is a short at DC) and no load. The control script reads its
* vdr from an operating point and puts both amplifier inputs there, which is where the
* decisions change.
xlevel vdd 0 pd pdb vbn vbp levelrfb levelrfb levelvdm levelvdr 0 vdd tw_det

* The operating point can find the bias and the rfb loop with no current, as at power-up before
* the start-up kick, so it is pointed at the running state.
.nodeset v(vbp)={vdd-1.0} v(levelrfb)=1.0
