teawake field: a 1 V peak reader field at rfin, with pd high and with pd low
.include antenna.spice

* The field comes on at tfield and stays. With pdhigh = 1 the macro stays in
* power-down; with pdhigh = 0 pd falls at 1 us and rfb has settled by tfield.
.param tfield=8u emfscale=0 pdhigh=1

vsupply vdd 0 {vdd}

* pd and pdb through a real source impedance
vpdsource pdsource 0 pwl(0 {vdd} 1u {vdd} {1u+3n} {vdd*pdhigh})
rpd pdsource pd 1k
cpd pd 0 5f
vpdbsource pdbsource 0 pwl(0 0 1u 0 {1u+3n} {vdd*(1-pdhigh)})
rpdb pdbsource pdb 1k
cpdb pdb 0 5f

* bias, detector and the amplifier's input pair, its second gate on vdr
xdet vdd 0 pd pdb vbn vbp rfin rfb vdm vdr 0 vdd tw_det
xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=48 L=4 nf=12 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpairp 0 vdm tail vdd sky130_fd_pr__pfet_01v8 W=20 L=1 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
xpairn 0 vdr tail vdd sky130_fd_pr__pfet_01v8 W=20 L=1 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32

* field, in volts of peak at rfin before emfscale
venvelope envelope_v 0 pwl(0 0 {tfield} 0 {tfield+0.01u} 1)
benvelope envelope 0 v = v(envelope_v) * {emfscale}
xantenna rfin rfb envelope loop_antenna_env

.save v(rfin) v(rfb) v(vdm) v(xdet.drain_md)

* bias last, so that a change to it re-deals no other block's mismatch draws
xbias vdd 0 pd pdb vbn vbp vbnc vbpc biasreset tw_bias

.control
* EMF for 1 V peak at rfin, from the tank's gain at the active operating point
alterparam pdhigh = 0
reset
ac lin 1 13.56meg 13.56meg
let scale = 1 / abs(v(rfin))
alterparam emfscale = $&scale

* power-down
alterparam pdhigh = 1
reset
tran 1n 14u 0 1n
meas tran pd_rfin_max max v(rfin) from=10u to=14u
meas tran pd_rfin_min min v(rfin) from=10u to=14u
let gate_drain = v(rfin) - v(xdet.drain_md)
let gate_source = v(rfin) - v(vdm)
meas tran pd_gd_max max gate_drain from=8u to=14u
meas tran pd_gd_min min gate_drain from=8u to=14u
meas tran pd_gs_max max gate_source from=8u to=14u
meas tran pd_gs_min min gate_source from=8u to=14u
let pd_gate_drain_v = max(abs(pd_gd_max), abs(pd_gd_min))
let pd_gate_source_v = max(abs(pd_gs_max), abs(pd_gs_min))
let pd_rfin_peak_v = (pd_rfin_max - pd_rfin_min) / 2
print pd_rfin_peak_v pd_gate_drain_v pd_gate_source_v

* powered up
alterparam pdhigh = 0
reset
tran 1n 14u 0 1n
meas tran on_rfin_max max v(rfin) from=10u to=14u
meas tran on_rfin_min min v(rfin) from=10u to=14u
let gate_drain = v(rfin) - v(xdet.drain_md)
let gate_source = v(rfin) - v(vdm)
meas tran on_gd_max max gate_drain from=8u to=14u
meas tran on_gd_min min gate_drain from=8u to=14u
meas tran on_gs_max max gate_source from=8u to=14u
meas tran on_gs_min min gate_source from=8u to=14u
let on_gate_drain_v = max(abs(on_gd_max), abs(on_gd_min))
let on_gate_source_v = max(abs(on_gs_max), abs(on_gs_min))
let on_rfin_peak_v = (on_rfin_max - on_rfin_min) / 2
let on_rfin_top_v = on_rfin_max

print on_rfin_peak_v on_rfin_top_v on_gate_drain_v on_gate_source_v
.endc
.end
