teawake startup: bias release from power-down and start after a 100 us supply ramp
* vdd is held, then ramped from 0 V, with pd low. reset marks the end of the start-up kick.
.param trelease=10u tdown=40u tramp0=60u tramp=100u

vsupply vdd 0 pwl(0 {vdd} {tdown} {vdd} {tdown+1u} 0 {tramp0} 0 {tramp0+tramp} {vdd})
* the bias cell has a supply source of its own, for its current
vsupplybias vddbias 0 pwl(0 {vdd} {tdown} {vdd} {tdown+1u} 0 {tramp0} 0 {tramp0+tramp} {vdd})

* pd and pdb through a real source impedance
vpdsrc pdsrc 0 pwl(0 {vdd} {trelease} {vdd} {trelease+3n} 0)
rpd pdsrc pd 1k
cpd pd 0 5f
bpdb pdbsrc 0 v = v(vdd) * (1 - v(pdsrc) / {vdd})
rpdb pdbsrc pdb 1k
cpdb pdb 0 5f


.include ../spice/tw_amp.spice

* the amplifier itself loads vbp, vbnc and vbpc; chopper phase c1 held, inputs at the detector level
vc1 c1 0 {vdd}
vc1b c1b 0 0
vc2 c2 0 0
vc2b c2b 0 {vdd}
vdm vdm 0 0.6
rdr vdrsource vdr 43k
vdr vdrsource 0 0.6
xamp vdd 0 pd pdb vbn vbp vbnc vbpc c1 c1b c2 c2b vdm vdr out tw_amp

* vbp: a unit monitor and two units elsewhere
xmonp monp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmonp monp 0 0.5
xothp1 othp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xothp2 othp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
vothp othp 0 0.5

* vbn: detector sinks, five and four units, and a unit monitor
xdetm1 detm vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdetm2 detm vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdetm3 detm vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdetm4 detm vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdetm5 detm vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdetr1 detm vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdetr2 detm vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdetr3 detm vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdetr4 detm vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vdet detm 0 0.6
xmonn vdd_mon vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmonn vdd_mon 0 0.5

* gear, since trapezoidal integration rings in the monitor currents
.options method=gear

.save i(vmonn) i(vmonp) v(vbn) v(vbp) v(vbnc) v(vbpc) v(out) i(vsupplybias) v(reset) v(vddbias)

* bias last, so that a change to it re-deals no other block's mismatch draws
xbias vddbias 0 pd pdb vbn vbp vbnc vbpc reset tw_bias
creset reset 0 10f

.control
tran 10n 190u 0 50n
let vdd_ninety = 0.9 * v(vddbias)[0]

* unit currents, positive
let unitn = -i(vmonn)
let unitp = i(vmonp)
meas tran finaln_pd avg unitn from=35u to=40u
meas tran finalp_pd avg unitp from=35u to=40u
meas tran finaln_ramp avg unitn from=185u to=190u
meas tran finalp_ramp avg unitp from=185u to=190u
meas tran bias_a avg i(vsupplybias) from=35u to=40u

* error bands, 1 while outside 10 percent
let outn_pd = abs(unitn/finaln_pd - 1) gt 0.1
let outp_pd = abs(unitp/finalp_pd - 1) gt 0.1
let out_pd = outn_pd + outp_pd gt 0
let outn_ramp = abs(unitn/finaln_ramp - 1) gt 0.1
let outp_ramp = abs(unitp/finalp_ramp - 1) gt 0.1
let out_ramp = outn_ramp + outp_ramp gt 0

* last exit from the band
meas tran tsettle_pd when out_pd=0.5 fall=last from=10u to=40u
meas tran tsettle_ramp when out_ramp=0.5 fall=last from=100u to=190u
let pd_us = (tsettle_pd - 10u) * 1e6
* zero when the current is already within the band as the ramp ends
let ramp_late = (tsettle_ramp - 160u) * 1e6
let ramp_us = ramp_late * (ramp_late gt 0) + 0
let unit_na = finaln_pd * 1e9
let unitp_na = finalp_pd * 1e9
let bias_ua = -bias_a * 1e6

* Lowest unit current once the kick has ended, over its final value, worse of the two monitors.
* The kick ends where reset falls through half the supply. On the ramp the loop cannot carry its
* final current until the supply is nearly up, so that window opens at the later of the kick's end
* and the supply reaching 90 percent of its final value.
let reset_low = v(reset) - v(vddbias) / 2
meas tran tkick_pd when reset_low=0 fall=last from=10u to=40u
meas tran tkick_ramp when reset_low=0 fall=last from=60u to=190u
meas tran tsupply_ramp when v(vddbias)=$&vdd_ninety rise=1 from=60u
let tshare_ramp = tkick_ramp * (tkick_ramp gt tsupply_ramp) + tsupply_ramp * (tkick_ramp le tsupply_ramp)
let sharen_pd = unitn / finaln_pd
let sharep_pd = unitp / finalp_pd
let sharen_ramp = unitn / finaln_ramp
let sharep_ramp = unitp / finalp_ramp
meas tran lown_pd min sharen_pd from=$&tkick_pd to=40u
meas tran lowp_pd min sharep_pd from=$&tkick_pd to=40u
meas tran lown_ramp min sharen_ramp from=$&tshare_ramp to=190u
meas tran lowp_ramp min sharep_ramp from=$&tshare_ramp to=190u
let kick_share_pd = lown_pd * (lown_pd le lowp_pd) + lowp_pd * (lowp_pd lt lown_pd)
let kick_share_ramp = lown_ramp * (lown_ramp le lowp_ramp) + lowp_ramp * (lowp_ramp lt lown_ramp)
let kick_share = kick_share_pd * (kick_share_pd le kick_share_ramp) + kick_share_ramp * (kick_share_ramp lt kick_share_pd)
let kick_pd_us = (tkick_pd - 10u) * 1e6

print pd_us ramp_us unit_na unitp_na bias_ua
print kick_share kick_share_pd kick_share_ramp kick_pd_us
.endc
.end
