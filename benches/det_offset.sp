teawake det_offset: no-carrier offset of tw_det's replica at code 01, biased by ideal currents into kit diodes
* The bias is the device stack of tw_bias fed by ideal currents at its 0.25 uA reference, as the
* ota_gain bench does. The kind analog judges a row on extracted cells only, so tw_bias and the
* amplifier stay out of this deck; vdm and vdr carry no DC load in the chain either.
.include antenna.spice

vsupply vdd 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}

* threshold code 01
vthr1 thr1 0 0
vthr0 thr0 0 {vdd}

* vbp: one 4/4 PMOS unit at the reference current, as tw_bias's MP1
xbiasp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
ibiasp vbp 0 0.25u
* vbn: one 2/4 NMOS unit at the reference current, as tw_bias's MN3
xbiasn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
ibiasn vdd vbn 0.25u

xdet vdd 0 pd pdb vbn vbp rfin rfb vdm vdr thr1 thr0 tw_det

* rfin's DC path to rfb through the loop, with no carrier
venvelope envelope 0 0
xantenna rfin rfb envelope loop_antenna_env

* The rfb loop has a state with no current, as at power-up, so the point is aimed at the running one.
.nodeset v(rfb)=1.0

* temperature as a node, for UT
btemperature temperature 0 v = temper

.save v(vdm) v(vdr) v(rfb) v(temperature)

.control
op
let ut = 1.380649e-23 * (v(temperature) + 273.15) / 1.602176634e-19
let offset_01_mv = (v(vdm) - v(vdr)) * 1e3
let offset_ratio_01 = -(v(vdm) - v(vdr)) / (ut * ln(10 / 8))
let rfb_v = v(rfb)
let vdm_v = v(vdm)
print rfb_v vdm_v offset_01_mv offset_ratio_01
.endc

.end
