* detector bench rig: supply, pd drivers, tw_det with its threshold select, the antenna tank and
* the detector's load. The deck sets trelease, pdhigh, code1, code0 and tperiod, drives the tank's
* EMF at node envelope, and instantiates tw_bias last.

vsupply vdd 0 {vdd}

* pd and pdb through a real source impedance
vpdsource pdsource 0 pwl(0 {vdd*pdhigh} {trelease} {vdd*pdhigh} {trelease+3n} 0)
rpd pdsource pd 1k
cpd pd 0 5f
vpdbsource pdbsource 0 pwl(0 {vdd*(1-pdhigh)} {trelease} {vdd*(1-pdhigh)} {trelease+3n} {vdd})
rpdb pdbsource pdb 1k
cpdb pdb 0 5f

* detector, on its own supply branch
vdetector vdd vdd_detector 0
* threshold select, static, from the deck's code1 and code0
vthr1source thr1source 0 {vdd*code1}
rthr1 thr1source thr1 1k
cthr1 thr1 0 5f
vthr0source thr0source 0 {vdd*code0}
rthr0 thr0source thr0 1k
cthr0 thr0 0 5f
xdet vdd_detector 0 pd pdb vbn vbp rfin rfb vdm vdr thr1 thr0 tw_det

* antenna tank, driven by the deck's EMF at node envelope
xantenna rfin rfb envelope loop_antenna_env

* the detector's load: the amplifier itself, chopping at 250 kHz, and the latch gates
.include chopper_clocks.spice
xamp vdd 0 pd pdb vbn vbp vbnc vbpc c1 c1b c2 c2b vdm vdr out tw_amp
xlatchp vdd out vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlatchn vdd vdr vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* An operating point can find the bias and the rfb loop with no current, as at power-up
* before the start-up kick, so it is pointed at the running state.
.nodeset v(vbp)={vdd-1.0} v(rfb)=1.0

