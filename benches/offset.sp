teawake offset: residual offset after chopping, mid-phase samples and closed-loop gain, inputs at the detector level
.include ../spice/tw_amp.spice
.include amplifier_rig.spice
.include chopper_clocks.spice

.param vin=0.6 tperiod=4u

* detector outputs: weak-inversion followers at 1.0 and 0.8 uA, with their source capacitors
vdmsource vdmsource 0 {vin}
rdm vdmsource vdm 35k
xcdm1 vdm 0 sky130_fd_pr__cap_mim_m3_1 W=75 L=75 MF=1 m=1
vdrsource vdrsource 0 {vin}
rdr vdrsource vdr 43k
xcdr1 vdr 0 sky130_fd_pr__cap_mim_m3_1 W=75 L=75 MF=1 m=1

xamp vdd 0 pd pdb vbn vbp vbnc vbpc c1 c1b c2 c2b vdm vdr out tw_amp

* latch inputs
* the latch's input filters, as in teawake.spice, and the latch's input capacitance
xfilterout out outlatch 0 sky130_fd_pr__res_high_po W=0.35 L=125
xfiltervdr vdr vdrlatch 0 sky130_fd_pr__res_high_po W=0.35 L=125
xholdout outlatch 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1 m=1
xholdvdr vdrlatch 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1 m=1
clatchp outlatch 0 20f
clatchn vdrlatch 0 20f

.save v(out) v(vdr) v(vdm) v(levelvdr) v(outlatch) v(vdrlatch)

* gear, since trapezoidal integration rings on out after each chopper transition
.options method=gear noopiter

* bias last, so that a change to it re-deals no other block's mismatch draws
xbias vdd 0 pd pdb vbn vbp vbnc vbpc biasreset tw_bias

.control
op
let level = v(levelvdr)
alterparam vin = $&level
reset

* closed-loop gain at the nodes, choppers static in phase c1, over the whole output range
* Every point of this sweep falls back to gmin stepping, so the sweep takes 2 mV steps,
* which give the gains of 0.5 mV steps within 0.07 (see "CPU time of the benches"),
* and noopiter skips the direct attempt that precedes the stepping.
let low = level - 0.016
let high = level + 0.022
dc vdmsource $&low $&high 2m
let swing = v(out) - v(vdr)
let input = v(vdm) - v(vdr)
let local_gain = deriv(swing) / deriv(input)
meas dc gain find local_gain when swing=0
meas dc gain_low find local_gain when swing=-0.15
meas dc gain_high find local_gain when swing=0.25
meas dc unchopped_v find input when swing=0

tran 2n 64u 0 20n
let offset = v(out) - v(vdr)
* ten whole periods after 24 us of settling; mid-phase samples in the last one
meas tran mean_v avg offset from=24u to=64u
meas tran output1_v find offset at=61u
meas tran output2_v find offset at=63u
let latched = v(outlatch) - v(vdrlatch)
meas tran sample1_v find latched at=61u
meas tran sample2_v find latched at=63u
let level_mv = op1.level * 1e3
let unchopped_uv = -dc1.unchopped_v * 1e6
let residual_uv = mean_v / dc1.gain * 1e6
let sampled_c1_uv = sample1_v / dc1.gain * 1e6
let sampled_c2_uv = sample2_v / dc1.gain * 1e6
let output_c1_uv = output1_v / dc1.gain * 1e6
let output_c2_uv = output2_v / dc1.gain * 1e6
let gain = dc1.gain
let gain_low = dc1.gain_low
let gain_high = dc1.gain_high
print level_mv gain gain_low gain_high residual_uv sampled_c1_uv sampled_c2_uv output_c1_uv output_c2_uv unchopped_uv
.endc
.end
