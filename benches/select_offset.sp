teawake select_offset: tw_det's no-field offset at each threshold code
.include antenna.spice
.include ../spice/tw_amp.spice

* Mismatch moves the no-field offset and hardly the detector's rise, so the threshold's
* spread at each code is the spread of these offsets, in mV of vdm.
.param trelease=2u pdhigh=0 code1=0 code0=1 tperiod=4u
.include detector_rig.spice
venvelope envelope 0 0

* bias last, so that a change to it re-deals no other block's mismatch draws
xbias vdd 0 pd pdb vbn vbp vbnc vbpc biasreset tw_bias

.control
* Vectors do not outlive an op's plot, so each value is kept as a variable.
alterparam code1 = 0
alterparam code0 = 0
reset
op
let value = (v(vdm) - v(vdr)) * 1e3
set offset00 = "$&value"
let value = v(vbn) lt 0.2
set dead00 = "$&value"
alterparam code1 = 0
alterparam code0 = 1
reset
op
let value = (v(vdm) - v(vdr)) * 1e3
set offset01 = "$&value"
let value = v(vbn) lt 0.2
set dead01 = "$&value"
alterparam code1 = 1
alterparam code0 = 0
reset
op
let value = (v(vdm) - v(vdr)) * 1e3
set offset10 = "$&value"
let value = v(vbn) lt 0.2
set dead10 = "$&value"
alterparam code1 = 1
alterparam code0 = 1
reset
op
let value = (v(vdm) - v(vdr)) * 1e3
set offset11 = "$&value"
let value = v(vbn) lt 0.2
set dead11 = "$&value"
let dead_points = $dead00 + $dead01 + $dead10 + $dead11
if dead_points gt 0
  echo "an operating point found the bias off, so no offsets"
else
  let offset_00_mv = $offset00
  let offset_01_mv = $offset01
  let offset_10_mv = $offset10
  let offset_11_mv = $offset11
  print offset_00_mv offset_01_mv offset_10_mv offset_11_mv
end
.endc
.end
