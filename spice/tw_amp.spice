* tw_amp: chopped OTA with the 20-unit feedback divider, vdm on the positive input
.subckt tw_amp vdd vss pd pdb vbn vbp vbnc vbpc c1 c1b c2 c2b vdm vdr out
xota vdd vss pd pdb vbn vbp vbnc vbpc c1 c1b c2 c2b vdm fb out tw_ota
xfb out fb vdr vss tw_fb
.ends tw_amp
