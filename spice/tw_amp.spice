* tw_amp: chopped OTA with the 20-unit feedback divider, vdm on the positive input
* vbn is not used below this level; the port stays so that every instance keeps one bias bus.
.subckt tw_amp vdd vss pd pdb vbn vbp vbnc vbpc c1 c1b c2 c2b vdm vdr out
xota vdd vss pd pdb vbp vbnc vbpc c1 c1b c2 c2b vdm fb out tw_ota
xfb out fb vdr vss tw_fb

* fb capacitance matched to vdm's 11.3 pF source capacitor, so the input chopper's charge splits evenly
xcfb fb vss sky130_fd_pr__cap_mim_m3_1 W=75 L=75 MF=1 m=1

* output load, two 2.5 pF plates for a closed-loop bandwidth of 40 to 70 kHz
xcout1 out vss sky130_fd_pr__cap_mim_m3_1 W=35 L=35 MF=1 m=1
xcout2 out vss sky130_fd_pr__cap_mim_m3_1 W=35 L=35 MF=1 m=1
.ends tw_amp
