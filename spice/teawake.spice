* teawake top cell
.include tw_amp.spice
.include tw_qualifier.spice

.subckt teawake vdd vss rfin rfb clk pd wake dec
* bias and clocks
xbias vdd vss pd pdb vbn vbp vbnc vbpc tw_bias
xclock vdd vss clk pd vbn vbp pdb clkg lclk c1 c1b c2 c2b tw_clkgen

* detector, amplifier, latch
xdet vdd vss pd pdb vbn vbp rfin rfb vdm vdr tw_det
xamp vdd vss pd pdb vbn vbp vbnc vbpc c1 c1b c2 c2b vdm vdr out tw_amp
xlatch vdd vss pd out vdr lclk dec tw_latch

* burst qualifier
xqualifier vdd vss clkg pd dec wake tw_qualifier
.ends teawake
