teawake law: residual offset against chopping frequency, and the area of one input spike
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

.save v(out) v(vdr) v(xamp.xota.gatea) v(xamp.xota.gateb)

* gear, since trapezoidal integration rings on out after each chopper transition
.options method=gear

.control
dc vdmsource 0.449 0.451 0.002
let difference = v(out) - v(vdr)
let gain = (difference[1] - difference[0]) / 2e-3

* 125, 250, 500 and 1000 kHz; 24 to 56 us holds whole periods of each
alterparam tperiod = 8u
reset
tran 2n 56u 0 20n
let offset = v(out) - v(vdr)
meas tran mean_v avg offset from=24u to=56u
alterparam tperiod = 4u
reset
tran 2n 56u 0 20n
let offset = v(out) - v(vdr)
meas tran mean_v avg offset from=24u to=56u
alterparam tperiod = 2u
reset
tran 2n 56u 0 20n
let offset = v(out) - v(vdr)
meas tran mean_v avg offset from=24u to=56u
alterparam tperiod = 1u
reset
tran 2n 56u 0 20n
let offset = v(out) - v(vdr)
meas tran mean_v avg offset from=24u to=56u

* spike at the pair gates, referred to the input by the chopper sign, at the 250 kHz
* transitions near 42 us (into phase c2) and 44 us (into phase c1), against the level before
setplot tran2
let gates = v(xamp.xota.gatea) - v(xamp.xota.gateb)
meas tran level1 avg gates from=41.6u to=41.98u
meas tran integral1 integ gates from=41.98u to=42.98u
meas tran level2 avg gates from=43.6u to=43.98u
meas tran integral2 integ gates from=43.98u to=44.98u
let area1 = -integral1 - level1 * 1u
let area2 = integral2 + level2 * 1u
let spike_area_vs = (area1 + area2) / 2

* least-squares slope of input-referred residual against chopping frequency
compose frequency values 125e3 250e3 500e3 1e6
compose residual values tran1.mean_v tran2.mean_v tran3.mean_v tran4.mean_v
let residual = residual / dc1.gain
let df = frequency - mean(frequency)
let dr = residual - mean(residual)
let slope = mean(df * dr) / mean(df * df)
let ratio = slope / (2 * spike_area_vs)
let residual_125k_uv = residual[0] * 1e6
let residual_250k_uv = residual[1] * 1e6
let residual_500k_uv = residual[2] * 1e6
let residual_1m_uv = residual[3] * 1e6
let slope_uv_per_mhz = slope * 1e12
let spike_area_uvns = spike_area_vs * 1e15
print residual_125k_uv residual_250k_uv residual_500k_uv residual_1m_uv slope_uv_per_mhz spike_area_uvns ratio
.endc
.end
