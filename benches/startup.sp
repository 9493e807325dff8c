teawake startup: bias release from power-down and start after a 100 us supply ramp
* vdd is held, then ramped from 0 V, with pd low.
.param trelease=10u tdown=40u tramp0=60u tramp=100u

vsupply vdd 0 pwl(0 {vdd} {tdown} {vdd} {tdown+1u} 0 {tramp0} 0 {tramp0+tramp} {vdd})

* pd and pdb through a real source impedance
vpdsrc pdsrc 0 pwl(0 {vdd} {trelease} {vdd} {trelease+3n} 0)
rpd pdsrc pd 1k
cpd pd 0 5f
bpdb pdbsrc 0 v = v(vdd) * (1 - v(pdsrc) / {vdd})
rpdb pdbsrc pdb 1k
cpdb pdb 0 5f

xbias vdd 0 pd pdb vbn vbp vbnc vbpc tw_bias

* loads on vbp: amplifier tail, a unit monitor and two units elsewhere
xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=48 L=4 nf=12 ad=13.92 as=13.92 pd=96.58 ps=96.58
vtail tail 0 0.5
xmonp monp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmonp monp 0 0.5
xothp othp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=4 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
vothp othp 0 0.5

* loads on vbn: amplifier sinks, detector sinks, a unit monitor
xsinka sinka vbn 0 0 sky130_fd_pr__nfet_01v8 W=20 L=4 nf=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsinkb sinka vbn 0 0 sky130_fd_pr__nfet_01v8 W=20 L=4 nf=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
vsink sinka 0 0.3
xdetm detm vbn 0 0 sky130_fd_pr__nfet_01v8 W=10 L=4 nf=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdetr detm vbn 0 0 sky130_fd_pr__nfet_01v8 W=8 L=4 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
vdet detm 0 0.45
xmonn vdd_mon vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmonn vdd_mon 0 0.5

* loads on vbnc and vbpc: amplifier cascode gates
xcasna casdrain vbnc fold 0 sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcasnb casdrain vbnc fold 0 sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vfold6 casdrain 0 0.6
ifold fold 0 0
xcaspa casdrain vbpc mirror vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcaspb casdrain vbpc mirror vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
imirror vdd mirror 0

* gear, since trapezoidal integration rings in the monitor currents
.options method=gear

.save i(vmonn) i(vmonp) i(vtail) i(vothp) v(vbn) v(vbp) v(vbnc) v(vbpc) v(vdd) i(vsupply)

.control
tran 10n 190u 0 50n

* unit currents, positive
let unitn = -i(vmonn)
let unitp = i(vmonp)
meas tran finaln_pd avg unitn from=35u to=40u
meas tran finalp_pd avg unitp from=35u to=40u
meas tran finaln_ramp avg unitn from=185u to=190u
meas tran finalp_ramp avg unitp from=185u to=190u
meas tran supply_a avg i(vsupply) from=35u to=40u
let pload = i(vtail) + i(vmonp) + i(vothp)
meas tran pload_a avg pload from=35u to=40u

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
let bias_ua = (-supply_a - pload_a) * 1e6
print pd_us ramp_us unit_na unitp_na bias_ua
print i(vtail)[length(time)-1] i(vmonp)[length(time)-1] i(vothp)[length(time)-1] i(vsupply)[length(time)-1]
.endc
.end
