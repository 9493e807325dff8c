* tw_amp: chopped OTA with the 20-unit feedback divider, vdm on the positive input
.subckt tw_amp vdd vss pd pdb vbn vbp vbnc vbpc c1 c1b c2 c2b vdm vdr out
xota vdd vss pd pdb vbn vbp vbnc vbpc c1 c1b c2 c2b vdm fb out tw_ota
xfb out fb vdr vss tw_fb

* fb capacitance, 11.3 pF like vdm's source capacitor, so that the input chopper's charge splits alike
* on both inputs. It goes to vdr and not to vss, so that fb follows vdr as the detector comes up after
* power-down: to vss it made fb lag vdr by 5.6 us (500 kOhm to vdr), and out ran to the rail.
xcfb fb vdr sky130_fd_pr__cap_mim_m3_1 W=75 L=75 MF=1 m=1

* output load, two 1.9 pF plates, centred in 40 to 70 kHz of closed-loop bandwidth over the corners
xcout1 out vss sky130_fd_pr__cap_mim_m3_1 W=30.6 L=30.6 MF=1 m=1
xcout2 out vss sky130_fd_pr__cap_mim_m3_1 W=30.6 L=30.6 MF=1 m=1
.ends tw_amp
