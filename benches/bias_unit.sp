teawake bias_unit: settled unit current of tw_bias after a power-down release, block alone
* pd is high from the start, so the operating point is the off state, and falls at 2 us.
* The unit monitor is a kit nfet W 2 L 4 on vbn, as in the detector's sinks.
.param trelease=2u

vsupply vdd 0 {vdd}

* pd and pdb through a real source impedance
vpdsrc pdsrc 0 pwl(0 {vdd} {trelease} {vdd} {trelease+3n} 0)
rpd pdsrc pd 1k
cpd pd 0 5f
vpdbsrc pdbsrc 0 pwl(0 0 {trelease} 0 {trelease+3n} {vdd})
rpdb pdbsrc pdb 1k
cpdb pdb 0 5f

* unit monitors on vbn and vbp
xmonn monn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmonn monn 0 0.5
xmonp monp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmonp monp 0 0.5
creset reset 0 10f

xbias vdd 0 pd pdb vbn vbp vbnc vbpc reset tw_bias

.options method=gear
.save i(vmonn) i(vmonp)

.control
tran 10n 30u 0 50n
let unitn = -i(vmonn)
meas tran finaln avg unitn from=25u to=30u
let unit_na = finaln * 1e9
echo "unit_na = $&unit_na"
.endc

.end
