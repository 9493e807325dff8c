teawake offset: residual offset after chopping, mid-phase samples and closed-loop gain, amplifier loaded by the clocked latch
.include ../spice/tw_amp.spice
.include ../build/extracted/tw_latch_drawn.spice

.param shift=0

* The blocks are wired as in teawake.spice, with tw_det as the source and the drawn latch as the
* load. The latch is the netlist that signoff extracts from its layout (make extracted), under
* another name so that this deck keeps it when the chain's other benches simulate the schematic.

* supply, 500 kHz clock with 2 ns edges through 100 Ohm, pd low, threshold code 01
vsupply vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 1u 2n 2n 998n 2u)
rclock clock_source clk 100
vpdsource pdsource 0 0
rpd pdsource pd 1k
cpd pd 0 5f
vthr1source thr1source 0 0
rthr1 thr1source thr1 1k
vthr0source thr0source 0 {vdd}
rthr0 thr0source thr0 1k

* clocks and detector; with no field the antenna's tank is a short from rfin to rfb
xclock vdd 0 clk pd vbn vbp pdb clkg lclk c1 c1b c2 c2b tw_clkgen
xdet vdd 0 pd pdb vbn vbp rfin rfb vdmsource vdr thr1 thr0 tw_det
vtank rfin rfb 0

* The bench's only stimulus: a shift in series with vdm, which sets vdm - vdr at the amplifier.
vshift vdm vdmsource {shift}
xamp vdd 0 pd pdb vbn vbp vbnc vbpc c1 c1b c2 c2b vdm vdr out tw_amp

* latch input filters and hold capacitors, as in teawake.spice
xfilterout out outlatch 0 sky130_fd_pr__res_high_po W=0.35 L=125
xfiltervdr vdr vdrlatch 0 sky130_fd_pr__res_high_po W=0.35 L=125
xholdout outlatch 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1 m=1
xholdvdr vdrlatch 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1 m=1

* bias, then the qualifier's input and the drawn latch last, so that a change to either block
* re-deals no other block's mismatch draws
xbias vdd 0 pd pdb vbn vbp vbnc vbpc biasreset tw_bias
xdecload dec 0 0 vdd vdd decload sky130_fd_sc_hd__inv_1
xlatch vdd 0 pd outlatch vdrlatch lclk dec tw_latch_drawn

* An operating point can find the bias and the rfb loop with no current, as at power-up
* before the start-up kick, so it is pointed at the running state.
.nodeset v(vbp)={vdd-1.0} v(rfb)=1.0

.save v(vdd) v(out) v(vdr) v(vdm) v(vdmsource) v(outlatch) v(vdrlatch) v(c1)

* The default reltol of 1e-3 lets each node settle to about 0.5 mV at 0.5 V, and the chop
* average of out then moved by up to 3 mV with the time step. At 1e-4 it holds within 0.05 mV
* from a 2 ns to a 20 ns largest step. Gear, since the trapezoidal rule rings on out at each
* chopper transition.
.options method=gear reltol=1e-4 noopiter

.control
* the detector's own vdm - vdr, cancelled for the first state
op
let natural = v(vdmsource) - v(vdr)
let level = v(vdr)
let first = -natural
alterparam shift = $&first
reset

* closed-loop gain at the nodes, choppers static, over the whole output range
* Every point of this sweep falls back to gmin stepping, so the sweep takes 2 mV steps,
* which give the gains of 0.5 mV steps within 0.07 (see "CPU time of the benches").
let low = first - 0.016
let high = first + 0.022
dc vshift $&low $&high 2m
let swing = v(out) - v(vdr)
let input = v(vdm) - v(vdr)
let local_gain = deriv(swing) / deriv(input)
meas dc gain find local_gain when swing=0
meas dc gain_low find local_gain when swing=-0.15
meas dc gain_high find local_gain when swing=0.25
meas dc unchopped_v find input when swing=0

* Two steady states, one either side of the point where the chop average of out - vdr crosses
* zero, settled for 20 and 16 us and each averaged over two whole chopper periods. The second
* mirrors the first about the crossing that the first predicts, at least 4 mV of out away.
stop when time = 28u
tran 2n 52u 0 20n
let offset = v(out) - v(vdr)
let applied = v(vdm) - v(vdr)
meas tran out1 avg offset from=20u to=28u
meas tran in1 avg applied from=20u to=28u
let move = -2 * out1 / dc1.gain
if abs(move) < 8e-3 / dc1.gain
  let move = 8e-3 / dc1.gain
  if out1 > 0
    let move = -move
  end
end
let second = op1.first + move
alter vshift dc = $&second
resume

let offset = v(out) - v(vdr)
let applied = v(vdm) - v(vdr)
let latched = v(outlatch) - v(vdrlatch)
meas tran out2 avg offset from=44u to=52u
meas tran in2 avg applied from=44u to=52u

* mid-phase samples 5 ns before the latch evaluates, in the last period of each state
meas tran latched1a find latched at=24.995u
meas tran latched1b find latched at=26.995u
meas tran latched2a find latched at=48.995u
meas tran latched2b find latched at=50.995u
meas tran phase1a find v(c1) at=24.995u

* Each figure at the crossing, interpolated between the two states. A sample is referred to
* the input by the gain, less the applied vdm - vdr.
let weight = out1 / (out1 - out2)
let crossing = in1 + weight * (in2 - in1)
let residual_uv = -crossing * 1e6
let sample1a = latched1a / dc1.gain - in1
let sample1b = latched1b / dc1.gain - in1
let sample2a = latched2a / dc1.gain - in2
let sample2b = latched2b / dc1.gain - in2
let samplea_uv = (sample1a + weight * (sample2a - sample1a)) * 1e6
let sampleb_uv = (sample1b + weight * (sample2b - sample1b)) * 1e6

* The divider's state at the op decides which phase comes first, so each sample is named by c1.
let half = v(vdd)[0] / 2
if phase1a > half
  let sampled_c1_uv = samplea_uv
  let sampled_c2_uv = sampleb_uv
else
  let sampled_c1_uv = sampleb_uv
  let sampled_c2_uv = samplea_uv
end
let level_mv = op1.level * 1e3
let unchopped_uv = -dc1.unchopped_v * 1e6
let gain = dc1.gain
let gain_low = dc1.gain_low
let gain_high = dc1.gain_high
let out1_mv = out1 * 1e3
let out2_mv = out2 * 1e3
print level_mv gain gain_low gain_high residual_uv sampled_c1_uv sampled_c2_uv unchopped_uv out1_mv out2_mv
.endc
.end
