teawake loop: phase margin of the gain-of-20 loop in both chopper states, and the closed-loop bandwidth
.include ../spice/tw_amp.spice

.include amplifier_rig.spice

.param vin=0.6 phase1=1

* static chopper phases through a driver's impedance
vc1source c1source 0 {vdd*phase1}
vc1bsource c1bsource 0 {vdd*(1-phase1)}
vc2source c2source 0 {vdd*(1-phase1)}
vc2bsource c2bsource 0 {vdd*phase1}
rc1 c1source c1 1k
cc1 c1 0 5f
rc1b c1bsource c1b 1k
cc1b c1b 0 5f
rc2 c2source c2 1k
cc2 c2 0 5f
rc2b c2bsource c2b 1k
cc2b c2b 0 5f

* loop broken at the OTA's inn pin; fb and out keep tw_amp's capacitors
vdmsource vdmsource 0 {vin}
rdm vdmsource vdm 35k
xcdm1 vdm 0 sky130_fd_pr__cap_mim_m3_1 W=75 L=75 MF=1 m=1
vdrsource vdrsource 0 {vin}
rdr vdrsource vdr 43k
xcdr1 vdr 0 sky130_fd_pr__cap_mim_m3_1 W=75 L=75 MF=1 m=1
xota vdd 0 pd pdb vbn vbp vbnc vbpc c1 c1b c2 c2b vdm inn out tw_ota
xfb out fb vdr 0 tw_fb
xcfb fb vdr sky130_fd_pr__cap_mim_m3_1 W=75 L=75 MF=1 m=1
xcout1 out 0 sky130_fd_pr__cap_mim_m3_1 W=30.6 L=30.6 MF=1 m=1
xcout2 out 0 sky130_fd_pr__cap_mim_m3_1 W=30.6 L=30.6 MF=1 m=1
lbreak fb inn 1e6
vtest test 0 dc 0 ac 1
cbreak test inn 1
* the latch behind its input filters, as in teawake.spice
.subckt latch_load out vdr vss
xfilterout out outlatch vss sky130_fd_pr__res_high_po W=0.35 L=125
xfiltervdr vdr vdrlatch vss sky130_fd_pr__res_high_po W=0.35 L=125
xholdout outlatch vss sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1 m=1
xholdvdr vdrlatch vss sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1 m=1
clatchp outlatch vss 20f
clatchn vdrlatch vss 20f
.ends latch_load
xlatchload out vdr 0 latch_load

* closed loop with its own bias, for the bandwidth
vdmsourceclosed vdmsourceclosed 0 dc {vin} ac 1
rdmclosed vdmsourceclosed vdmclosed 35k
xcdmclosed1 vdmclosed 0 sky130_fd_pr__cap_mim_m3_1 W=75 L=75 MF=1 m=1
vdrsourceclosed vdrsourceclosed 0 {vin}
rdrclosed vdrsourceclosed vdrclosed 43k
xcdrclosed1 vdrclosed 0 sky130_fd_pr__cap_mim_m3_1 W=75 L=75 MF=1 m=1
xamp vdd 0 pd pdb vbnclosed vbpclosed vbncclosed vbpcclosed c1 c1b c2 c2b vdmclosed vdrclosed outclosed tw_amp
xlatchloadclosed outclosed vdrclosed 0 latch_load
.nodeset v(vbpclosed)={vdd-1.0}

.save v(fb) v(inn) v(out) v(outclosed) v(vdrclosed) v(levelvdr)

* bias last, so that a change to it re-deals no other block's mismatch draws
xbias vdd 0 pd pdb vbn vbp vbnc vbpc biasreset tw_bias
xbiasclosed vdd 0 pd pdb vbnclosed vbpclosed vbncclosed vbpcclosed biasresetclosed tw_bias

.control
op
let level = v(levelvdr)
alterparam vin = $&level

* loop gain -v(fb)/v(inn), zero phase at low frequency; state c1, then state c2
alterparam phase1 = 1
reset
ac dec 40 100 100meg
let loop = -v(fb)/v(inn)
let magnitude = db(loop)
let angle = 180/pi*cph(loop)
meas ac loop_dc_db find magnitude at=100
meas ac fcross when magnitude=0
meas ac angle_cross find angle at=fcross
let pm_state = 180 + angle_cross
let closed = db(v(outclosed) - v(vdrclosed))
meas ac closed_dc_db find closed at=100
meas ac closed_max_db max closed
let closed_3db = closed - closed_dc_db + 3
meas ac bw_state when closed_3db=0 fall=1
let divider = db(v(fb)/v(out))
meas ac divider_dc_db find divider at=100
meas ac divider_400k_db find divider at=400e3
meas ac divider_min_db min divider from=100 to=400e3

alterparam phase1 = 0
reset
ac dec 40 100 100meg
let loop = -v(fb)/v(inn)
let magnitude = db(loop)
let angle = 180/pi*cph(loop)
meas ac loop_dc_db find magnitude at=100
meas ac fcross when magnitude=0
meas ac angle_cross find angle at=fcross
let pm_state = 180 + angle_cross
let closed = db(v(outclosed) - v(vdrclosed))
meas ac closed_dc_db find closed at=100
let closed_3db = closed - closed_dc_db + 3
meas ac bw_state when closed_3db=0 fall=1
let divider = db(v(fb)/v(out))
meas ac divider_dc_db find divider at=100
meas ac divider_400k_db find divider at=400e3
meas ac divider_min_db min divider from=100 to=400e3

let pm_c1_deg = ac1.pm_state
let pm_c2_deg = ac2.pm_state
let pm_deg = pm_c1_deg
if pm_c2_deg < pm_c1_deg
  let pm_deg = pm_c2_deg
end
let bw_khz = ac1.bw_state / 1e3
let bw_c2_khz = ac2.bw_state / 1e3
let loop_dc_c1_db = ac1.loop_dc_db
let loop_dc_c2_db = ac2.loop_dc_db
let loop_gain = 10^(ac1.loop_dc_db / 20)
let peaking_db = ac1.closed_max_db - ac1.closed_dc_db
let divider_step_db = ac1.divider_400k_db - ac1.divider_dc_db
* a pole at fb at or below 400 kHz puts the dip at -3 dB or lower; worse chopper state
let divider_dip_db = ac1.divider_min_db - ac1.divider_dc_db
if ac2.divider_min_db - ac2.divider_dc_db < divider_dip_db
  let divider_dip_db = ac2.divider_min_db - ac2.divider_dc_db
end
let level_mv = op1.level * 1e3
print level_mv pm_deg pm_c1_deg pm_c2_deg bw_khz bw_c2_khz peaking_db loop_gain loop_dc_c1_db loop_dc_c2_db divider_step_db divider_dip_db
.endc
.end
