teawake detector: tw_det with its loads, power-up, no-carrier offset and an amplitude staircase
.include antenna.spice
.include ../spice/tw_amp.spice

* The run starts in power-down, releases pd at trelease, rests with no carrier
* until tstep0, then climbs a staircase of carrier amplitudes, one per tstep.
.param trelease=2u tstep0=30u tstep=4u emfscale=0 pdhigh=1 code1=0 code0=1 tperiod=4u

.include detector_rig.spice

* EMF staircase in millivolts of peak at rfin before emfscale
venvelope envelope_mv 0 pwl(0 0 {tstep0} 0
+ {tstep0+0*tstep+0.01u} 10 {tstep0+1*tstep} 10
+ {tstep0+1*tstep+0.01u} 15 {tstep0+2*tstep} 15
+ {tstep0+2*tstep+0.01u} 20 {tstep0+3*tstep} 20
+ {tstep0+3*tstep+0.01u} 25 {tstep0+4*tstep} 25
+ {tstep0+4*tstep+0.01u} 28 {tstep0+5*tstep} 28
+ {tstep0+5*tstep+0.01u} 31 {tstep0+6*tstep} 31
+ {tstep0+6*tstep+0.01u} 34 {tstep0+7*tstep} 34
+ {tstep0+7*tstep+0.01u} 37 {tstep0+8*tstep} 37
+ {tstep0+8*tstep+0.01u} 40 {tstep0+9*tstep} 40
+ {tstep0+9*tstep+0.01u} 44 {tstep0+10*tstep} 44
+ {tstep0+10*tstep+0.01u} 50 {tstep0+11*tstep} 50
+ {tstep0+11*tstep+0.01u} 56 {tstep0+12*tstep} 56
+ {tstep0+12*tstep+0.01u} 62 {tstep0+13*tstep} 62
+ {tstep0+13*tstep+0.01u} 70 {tstep0+14*tstep} 70)
benvelope envelope 0 v = v(envelope_mv) * 1e-3 * {emfscale}

* probes for the inversion coefficient, apart from the circuit: a sink unit at vdm's
* level, and a copy of MD whose gate and source current the control script sets
xunit unit vbn 0 0 sky130_fd_pr__nfet_01v8 W=1.2 L=7.33 ad=0.348 as=0.348 pd=2.98 ps=2.98
vunit unit 0 0.59
vprobegate probegate 0 0.88
xprobe vdd probegate probesource 0 sky130_fd_pr__nfet_01v8_lvt W=210 L=2.1 nf=10 ad=30.45 as=36.54 pd=212.9 ps=255.5
iprobe probesource 0 1u

* temperature as a node, for UT
btemperature temperature 0 v = temper

.save v(vdm) v(vdr) v(rfb) v(rfin) v(temperature) i(vsupply) i(vdetector) v(envelope_mv) i(vunit) v(probesource)

* bias last, so that a change to it re-deals no other block's mismatch draws
xbias vdd 0 pd pdb vbn vbp vbnc vbpc biasreset tw_bias

.control
* EMF for a stated peak at rfin, from the tank's gain at the active operating point
alterparam pdhigh = 0
reset
ac lin 1 13.56meg 13.56meg
let tank_gain = abs(v(rfin))
let rfb_share = abs(v(rfb)) / tank_gain
let scale = 1 / tank_gain
print tank_gain rfb_share
alterparam emfscale = $&scale

* no-field offset at each threshold code, from operating points. Vectors do not outlive
* an op's plot, so each value is kept as a variable. A unit current under 20 nA means
* the point found the bias off, and voids the codes' figures.
alterparam code1 = 0
alterparam code0 = 0
reset
op
let value = (v(vdm) - v(vdr)) * 1e3
set offset00 = "$&value"
let value = -i(vunit) lt 20e-9
set dead00 = "$&value"
alterparam code1 = 0
alterparam code0 = 1
reset
op
let value = (v(vdm) - v(vdr)) * 1e3
set offset01 = "$&value"
let value = -i(vunit) lt 20e-9
set dead01 = "$&value"
alterparam code1 = 1
alterparam code0 = 0
reset
op
let value = (v(vdm) - v(vdr)) * 1e3
set offset10 = "$&value"
let value = -i(vunit) lt 20e-9
set dead10 = "$&value"
alterparam code1 = 1
alterparam code0 = 1
reset
op
let value = (v(vdm) - v(vdr)) * 1e3
set offset11 = "$&value"
let value = -i(vunit) lt 20e-9
set dead11 = "$&value"
alterparam code1 = 0
alterparam code0 = 1
reset

* probe copy of MD at rfb's level: n from a gate step at MD's current, and the
* slope of source voltage over log current at 30 uA against 10 nA, for the specific current
op
let ut = 1.380649e-23 * (v(temperature) + 273.15) / 1.602176634e-19
let gate = v(rfb)
let high_gate = gate + 10m
let md_current = -10 * i(vunit)
set ut = "$&ut"
set gate = "$&gate"
set high_gate = "$&high_gate"
set md_current = "$&md_current"
alter vprobegate dc = $gate
alter iprobe dc = $md_current
op
set low_source = "$&v(probesource)"
alter vprobegate dc = $high_gate
op
let slope_factor = 10m / (v(probesource) - $low_source)
set slope_factor = "$&slope_factor"
alter vprobegate dc = $gate
alter iprobe dc = 10n
op
set low_source = "$&v(probesource)"
alter iprobe dc = 11n
op
let weak_slope = ($low_source - v(probesource)) / ($ut * ln(1.1))
set weak_slope = "$&weak_slope"
alter iprobe dc = 30u
op
set high_source = "$&v(probesource)"
alter iprobe dc = 33u
op
let strong_slope = ($high_source - v(probesource)) / ($ut * ln(1.1))
let relative = strong_slope / $weak_slope
let coefficient_30u = ((2 * relative - 1)^2 - 1) / 4
let specific_current = 30u / coefficient_30u
set specific_current = "$&specific_current"
print strong_slope specific_current
echo "md_current = $md_current"
echo "slope_factor = $slope_factor"
echo "weak_slope = $weak_slope"

alterparam pdhigh = 1
reset

tran 2n 86u 0 2n
let trelease = 2u
let tstep0 = 30u
let tstep = 4u
let cycles = 14 / 13.56e6

* no-carrier levels, and the last time each left a 5 mV band
meas tran rfb_final avg v(rfb) from=26u to=30u
meas tran vdm_final avg v(vdm) from=26u to=30u
meas tran vdr_final avg v(vdr) from=26u to=30u
meas tran supply_avg avg i(vsupply) from=26u to=30u
meas tran detector_avg avg i(vdetector) from=26u to=30u
let outside = (abs(v(rfb) - rfb_final) gt 5m) + (abs(v(vdm) - vdm_final) gt 5m) + (abs(v(vdr) - vdr_final) gt 5m) gt 0
meas tran settle_time when outside=0.5 fall=last from=2u to=30u
let rfb_settle_us = (settle_time - trelease) * 1e6
let outside20 = (abs(v(rfb) - rfb_final) gt 20m) + (abs(v(vdm) - vdm_final) gt 20m) + (abs(v(vdr) - vdr_final) gt 20m) gt 0
meas tran settle20_time when outside20=0.5 fall=last from=2u to=30u
let settle20_us = (settle20_time - trelease) * 1e6
let offset_mv = (vdm_final - vdr_final) * 1e3
let rfb_v = rfb_final
let vdm_v = vdm_final
let vdr_v = vdr_final
let supply_ua = -supply_avg * 1e6
let detector_ua = detector_avg * 1e6

* steps: mean over the last 14 carrier cycles of each
compose amplitude_mv values 10 15 20 25 28 31 34 37 40 44 50 56 62 70
let steps = length(amplitude_mv)
let vdm_step = vector(steps) * 0
let vdr_step = vector(steps) * 0
let peak_step = vector(steps) * 0
let ripple_step = vector(steps) * 0
let k = 0
while k < steps
  let t1 = tstep0 + (k + 1) * tstep
  let t0 = t1 - cycles
  meas tran vdm_mean avg v(vdm) from=$&t0 to=$&t1
  meas tran vdr_mean avg v(vdr) from=$&t0 to=$&t1
  meas tran rfin_pp pp v(rfin) from=$&t0 to=$&t1
  meas tran vdm_pp pp v(vdm) from=$&t0 to=$&t1
  let vdm_step[k] = vdm_mean
  let vdr_step[k] = vdr_mean
  let peak_step[k] = rfin_pp / 2
  let ripple_step[k] = vdm_pp / 2
  let k = k + 1
end
let rise_step = (vdm_step - vdm_final) * 1e3
let difference_step = (vdm_step - vdr_step) * 1e3
let k = 0
while k < steps
  let step_amplitude = amplitude_mv[k]
  let step_rise = rise_step[k]
  let step_difference = difference_step[k]
  echo "step $&step_amplitude mV: rise $&step_rise mV, vdm - vdr $&step_difference mV"
  let k = k + 1
end

* 15 mV and 50 mV steps
let rise15_mv = rise_step[1]
let rise50_mv = rise_step[10]
let peak15_mv = peak_step[1] * 1e3
let peak50_mv = peak_step[10] * 1e3
let ripple50_mv = ripple_step[10] * 1e3

* first sign change of vdm - vdr, interpolated on amplitude squared
let crossing = -1
let k = 1
while k < steps
  if crossing lt 0
    if difference_step[k] ge 0
      let crossing = k
    end
  end
  let k = k + 1
end
if crossing lt 1
  echo "no sign change of vdm - vdr up to the top of the staircase, so no threshold"
else
  let below = crossing - 1
  let share = -difference_step[below] / (difference_step[crossing] - difference_step[below])
  let square = amplitude_mv[below]^2 + share * (amplitude_mv[crossing]^2 - amplitude_mv[below]^2)
  let threshold_amp_mv = sqrt(square)
  let threshold_mv = rise_step[below] + share * (rise_step[crossing] - rise_step[below])
end

let ut = 1.380649e-23 * (v(temperature)[0] + 273.15) / 1.602176634e-19
let ut_ln125_mv = ut * ln(1.25) * 1e3

* each code: the transient's offset moved by the code's change at the operating point,
* over UT ln(N_D / N_R), and the staircase shifted by that change
let offset_op = vector(4)
let offset_op[0] = $offset00
let offset_op[1] = $offset01
let offset_op[2] = $offset10
let offset_op[3] = $offset11
let dead_points = $dead00 + $dead01 + $dead10 + $dead11
let code_offset = offset_mv + offset_op - offset_op[1]
let code_ratio = -code_offset / (ut * 1e3 * ln(10 / (9 - vector(4))))
let code_peak = vector(4) * 0
let code_rise = vector(4) * 0
let found_codes = 0
let c = 0
while c < 4
  let shift = code_offset[c] - offset_mv
  let code_crossing = -1
  if difference_step[0] + shift lt 0
    let k = 1
    while k < steps
      if code_crossing lt 0
        if difference_step[k] + shift ge 0
          let code_crossing = k
        end
      end
      let k = k + 1
    end
  end
  if code_crossing ge 1
    let code_below = code_crossing - 1
    let low_value = difference_step[code_below] + shift
    let high_value = difference_step[code_crossing] + shift
    let code_share = -low_value / (high_value - low_value)
    let code_square = amplitude_mv[code_below]^2 + code_share * (amplitude_mv[code_crossing]^2 - amplitude_mv[code_below]^2)
    let code_peak[c] = sqrt(code_square)
    let code_rise[c] = rise_step[code_below] + code_share * (rise_step[code_crossing] - rise_step[code_below])
    let found_codes = found_codes + 1
  end
  let c = c + 1
end

* inversion coefficient of MD at the crest of a 50 mV carrier, from the weak-inversion
* current waveform exp(a cos) / I0(a) with a = A / (n UT)
let a = peak_step[10] * $slope_factor / ut
let bessel = 1
let term = 1
let k = 1
while k < 20
  let term = term * (a / 2)^2 / (k * k)
  let bessel = bessel + term
  let k = k + 1
end
let crest_current = $md_current * exp(a) / bessel
let md_ic_dc = $md_current / $specific_current
let md_ic50 = crest_current / $specific_current

print supply_ua detector_ua rfb_v vdm_v vdr_v rfb_settle_us settle20_us
print offset_mv ut_ln125_mv peak15_mv peak50_mv ripple50_mv rise15_mv rise50_mv md_ic_dc md_ic50
if crossing ge 1
  let ratio = threshold_mv / ut_ln125_mv
  let margin50_mv = rise50_mv - threshold_mv
  let margin15_mv = threshold_mv - rise15_mv
  print threshold_amp_mv threshold_mv ratio margin50_mv margin15_mv
end

* threshold select
if dead_points gt 0
  echo "an operating point found the bias off, so no figures for the threshold codes"
else
  let offset_00_mv = code_offset[0]
  let offset_01_mv = code_offset[1]
  let offset_10_mv = code_offset[2]
  let offset_11_mv = code_offset[3]
  let offset_ratio_00 = code_ratio[0]
  let offset_ratio_01 = code_ratio[1]
  let offset_ratio_10 = code_ratio[2]
  let offset_ratio_11 = code_ratio[3]
  print offset_00_mv offset_01_mv offset_10_mv offset_11_mv
  print offset_ratio_00 offset_ratio_01 offset_ratio_10 offset_ratio_11
  if found_codes eq 4
    let threshold_peak_00_mv = code_peak[0]
    let threshold_peak_01_mv = code_peak[1]
    let threshold_peak_10_mv = code_peak[2]
    let threshold_peak_11_mv = code_peak[3]
    let threshold_rise_00_mv = code_rise[0]
    let threshold_rise_01_mv = code_rise[1]
    let threshold_rise_10_mv = code_rise[2]
    let threshold_rise_11_mv = code_rise[3]
    let code_steps = vector(3)
    let code_steps[0] = code_peak[1] / code_peak[0]
    let code_steps[1] = code_peak[2] / code_peak[1]
    let code_steps[2] = code_peak[3] / code_peak[2]
    let code_step_ratio = vecmin(code_steps)
    print threshold_peak_00_mv threshold_peak_01_mv threshold_peak_10_mv threshold_peak_11_mv
    print threshold_rise_00_mv threshold_rise_01_mv threshold_rise_10_mv threshold_rise_11_mv
    print code_step_ratio
  else
    echo "a threshold code's crossing lies off the staircase"
  end
end
.endc
.end
