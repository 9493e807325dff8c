* teawake top cell
.include tw_amp.spice
.include tw_qualifier.spice

.subckt teawake vdd vss rfin rfb clk pd wake dec thr1 thr0
* clocks
xclock vdd vss clk pd vbn vbp pdb clkg lclk c1 c1b c2 c2b tw_clkgen

* detector, amplifier, latch
xdet vdd vss pd pdb vbn vbp rfin rfb vdm vdr thr1 thr0 tw_det
xamp vdd vss pd pdb vbn vbp vbnc vbpc c1 c1b c2 c2b vdm vdr out tw_amp
xlatch vdd vss pd outlatch vdrlatch lclk dec tw_latch

* latch input filters, 125 kOhm and 2 pF on each side. The chopped offset's ripple at out crosses
* zero before mid-phase, and a lag of about 20 degrees at 250 kHz moves the crossing back onto the
* mid-phase sample at every corner (500 kOhm moved it well past). The two sides stay equal because
* a faster out side alone left the latch's kick unequal on its inputs at the next decision.
* The StrongARM's kick on vdr is rectified by the replica's weak-inversion follower (2.6 mV at the
* fast corner with no filter). Behind the filter it reaches vdr spread over a quarter microsecond.
xfilterout out outlatch vss sky130_fd_pr__res_high_po W=0.35 L=125
xfiltervdr vdr vdrlatch vss sky130_fd_pr__res_high_po W=0.35 L=125
xholdout outlatch vss sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1 m=1
xholdvdr vdrlatch vss sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1 m=1

* burst qualifier, held in reset by the bias until its start-up kick has ended
xqualifier vdd vss clkg reset dec wake tw_qualifier

* bias last, so that a change to it re-deals no other block's mismatch draws
xbias vdd vss pd pdb vbn vbp vbnc vbpc reset tw_bias
.ends teawake
