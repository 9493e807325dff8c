teawake law: residual offset against chopping frequency, with and without a known injected spike
.include ../spice/tw_amp.spice
.include amplifier_rig.spice
.include chopper_clocks.spice

.param vin=0.6 tperiod=4u inject=0 charge=2f

* detector outputs: weak-inversion followers at 1.0 and 0.8 uA, with their source capacitors
vdmsource vdmsource 0 {vin}
rdm vdmsource vdm 35k
xcdm1 vdm 0 sky130_fd_pr__cap_mim_m3_1 W=75 L=75 MF=1 m=1
vdrsource vdrsource 0 {vin}
rdr vdrsource vdr 43k
xcdr1 vdr 0 sky130_fd_pr__cap_mim_m3_1 W=75 L=75 MF=1 m=1

* Known spike: 2 fC pulled out of vdm at every chopper transition, a 20 ns pulse with 3 ns
* edges centred in the dead time. It decays through the detector's source impedance, so
* V_inj is about 0.18 mV and T_0 about 0.4 us.
iinject vdm 0 pulse(0 {inject*charge/23n} {tperiod/2-11.5n} 3n 3n 20n {tperiod/2})

xamp vdd 0 pd pdb vbn vbp vbnc vbpc c1 c1b c2 c2b vdm vdr out tw_amp

* latch inputs
clatchp out 0 20f
clatchn vdr 0 20f

.save v(out) v(vdr) v(vdm) v(levelvdr)

* gear, since trapezoidal integration rings on out after each chopper transition
.options method=gear

* bias last, so that a change to it re-deals no other block's mismatch draws
xbias vdd 0 pd pdb vbn vbp vbnc vbpc biasreset tw_bias

.control
op
let level = v(levelvdr)
alterparam vin = $&level
reset

* closed-loop gain at the nodes, choppers static
let low = level - 0.002
let high = level + 0.002
dc vdmsource $&low $&high 1m
let swing = v(out) - v(vdr)
let input = v(vdm) - v(vdr)
let gain_vector = deriv(swing) / deriv(input)
let gain = gain_vector[2]

* 125, 250, 500 and 1000 kHz, as the circuit is and then with the spike; 24 to 56 us
* holds whole periods of each. The spike is signed, so a swapped sign reads as a negative ratio.
foreach charge_on 0 1
  alterparam inject = $charge_on
  foreach period 8u 4u 2u 1u
    alterparam tperiod = $period
    reset
    tran 2n 56u 0 20n
    let offset = v(out) - v(vdr)
    meas tran mean_v avg offset from=24u to=56u
  end
end

* the injected spike alone: vdm with the charge less vdm without it, at 250 kHz, after the
* transition at 42 us
setplot tran2
linearize vdm
setplot tran6
linearize vdm
let spike = vdm - tran9.vdm
meas tran spike_peak min spike from=41.98u to=42.2u
meas tran spike_area integ spike from=41.98u to=43.98u

setplot dc1
compose frequency values 125e3 250e3 500e3 1e6
compose own values tran1.mean_v tran2.mean_v tran3.mean_v tran4.mean_v
compose injected values tran5.mean_v tran6.mean_v tran7.mean_v tran8.mean_v
let own = own / gain
let injected = injected / gain
let v_inj = tran10.spike_peak
let area = tran10.spike_area

* least-squares slopes of input-referred residual against chopping frequency
let df = frequency - mean(frequency)
let slope_own = mean(df * (own - mean(own))) / mean(df * df)
let slope_injected = mean(df * (injected - mean(injected))) / mean(df * df)
let ratio = slope_injected / (2 * area)
let level_mv = op1.level * 1e3
let own_250k_uv = own[1] * 1e6
let injected_250k_uv = injected[1] * 1e6
let own_slope_uv_per_mhz = slope_own * 1e12
let slope_uv_per_mhz = slope_injected * 1e12
let v_inj_uv = v_inj * 1e6
let t0_ns = area / v_inj * 1e9
let law_uv_per_mhz = 2 * area * 1e12
print level_mv gain own_250k_uv injected_250k_uv own_slope_uv_per_mhz slope_uv_per_mhz v_inj_uv t0_ns law_uv_per_mhz ratio
* each frequency's residual, for the datasheet's plot
let own_125k_uv = own[0] * 1e6
let own_500k_uv = own[2] * 1e6
let own_1000k_uv = own[3] * 1e6
let injected_125k_uv = injected[0] * 1e6
let injected_500k_uv = injected[2] * 1e6
let injected_1000k_uv = injected[3] * 1e6
print own_125k_uv own_500k_uv own_1000k_uv injected_125k_uv injected_500k_uv injected_1000k_uv
.endc
.end
