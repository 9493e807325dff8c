teawake offset: residual amplifier offset after chopping, inputs at the detector level
.include ../spice/tw_amp.spice

.param vin=0.45 tperiod=4u

vsupply vdd 0 {vdd}

* pd low through a driver's impedance
vpdsource pdsource 0 0
rpd pdsource pd 1k
cpd pd 0 5f
vpdbsource pdbsource 0 {vdd}
rpdb pdbsource pdb 1k
cpdb pdb 0 5f

* chopper phases, 250 kHz, 3 ns edges, 20 ns dead time; c1 is high at the operating point
vc1source c1source 0 pulse({vdd} 0 {tperiod/2-10n} 3n 3n {tperiod/2+17n} {tperiod})
vc1bsource c1bsource 0 pulse(0 {vdd} {tperiod/2-10n} 3n 3n {tperiod/2+17n} {tperiod})
vc2source c2source 0 pulse(0 {vdd} {tperiod/2+10n} 3n 3n {tperiod/2-23n} {tperiod})
vc2bsource c2bsource 0 pulse({vdd} 0 {tperiod/2+10n} 3n 3n {tperiod/2-23n} {tperiod})
rc1 c1source c1 1k
cc1 c1 0 5f
rc1b c1bsource c1b 1k
cc1b c1b 0 5f
rc2 c2source c2 1k
cc2 c2 0 5f
rc2b c2bsource c2b 1k
cc2b c2b 0 5f

xbias vdd 0 pd pdb vbn vbp vbnc vbpc tw_bias

* detector outputs: weak-inversion followers at 1.0 and 0.8 uA, with their source capacitors
vdmsource vdmsource 0 {vin}
rdm vdmsource vdm 35k
xcdm1 vdm 0 sky130_fd_pr__cap_mim_m3_1 W=75 L=75 MF=1 m=1
vdrsource vdrsource 0 {vin}
rdr vdrsource vdr 43k
xcdr1 vdr 0 sky130_fd_pr__cap_mim_m3_1 W=75 L=75 MF=1 m=1

xamp vdd 0 pd pdb vbn vbp vbnc vbpc c1 c1b c2 c2b vdm vdr out tw_amp

* latch inputs
clatchp out 0 20f
clatchn vdr 0 20f

.save v(out) v(vdr) v(vdm)

* gear, since trapezoidal integration rings on out after each chopper transition
.options method=gear

.control
* gain from the source pair to out - vdr, choppers static
dc vdmsource 0.449 0.451 0.002
let difference = v(out) - v(vdr)
let gain = (difference[1] - difference[0]) / 2e-3
let unchopped = (difference[0] + difference[1]) / 2 / gain

tran 2n 64u 0 20n
let offset = v(out) - v(vdr)
* ten whole periods after 24 us of settling; mid-phase samples in the last one
meas tran mean_v avg offset from=24u to=64u
meas tran sample1_v find offset at=61u
meas tran sample2_v find offset at=63u
let gain_value = dc1.gain
let unchopped_mv = dc1.unchopped * 1e3
let residual_uv = mean_v / gain_value * 1e6
let sample_c1_mv = sample1_v * 1e3
let sample_c2_mv = sample2_v * 1e3
print gain_value residual_uv sample_c1_mv sample_c2_mv unchopped_mv
.endc
.end
