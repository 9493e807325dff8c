teawake latch: both decisions, dec held through reset, resolve time and supply charge

* supplies
vsupply vdd 0 {vdd}
vlatch vdd vddlatch 0
vreference supplyref 0 {vdd}

* pd and latch clock through a real source impedance
* pd clears dec before the two resolve measurements, at 36.2 and 60.2 us, and is high again
* from 86.2 to 88.5 us for the power-down current
vpdsource pdsource 0 pwl(0 {vdd} 2.5u {vdd} 2.503u 0
+ 36.2u 0 36.203u {vdd} 36.6u {vdd} 36.603u 0
+ 60.2u 0 60.203u {vdd} 60.6u {vdd} 60.603u 0
+ 86.2u 0 86.203u {vdd} 88.5u {vdd} 88.503u 0)
rpd pdsource pd 1k
cpd pd 0 5f
vclksource lclksource 0 pulse(0 {vdd} 1u 3n 3n 0.997u 2u)
rclk lclksource lclk 1k
cclk lclk 0 5f

* inputs
* out from the amplifier with its 10 pF, vdr from the replica follower
* with its 75 um square MIM source capacitor, each through the latch's
* input filter as in teawake.spice. Each level lasts 12 us, so that the
* filters' quarter microsecond has settled to under 0.1 mV before the two checked
* decisions at its end. From 88.2 us the sign of a 2 mV input turns over at every
* decision, so that the hold stage is rewritten each time before the latch clears itself.
.param vmid=0.6
vout outsource 0 pwl(0 {vmid+10m}
+ 14.2u {vmid+10m} 14.21u {vmid-10m}
+ 26.2u {vmid-10m} 26.21u {vmid+2m}
+ 38.2u {vmid+2m} 38.21u {vmid+10m}
+ 50.2u {vmid+10m} 50.21u {vmid-2m}
+ 62.2u {vmid-2m} 62.21u {vmid-10m}
+ 74.2u {vmid-10m} 74.21u {vmid+10m}
+ 88.2u {vmid+10m} 88.21u {vmid+2m}
+ 90.2u {vmid+2m} 90.21u {vmid-2m}
+ 92.2u {vmid-2m} 92.21u {vmid+2m}
+ 94.2u {vmid+2m} 94.21u {vmid-2m}
+ 96.2u {vmid-2m} 96.21u {vmid+2m}
+ 98.2u {vmid+2m} 98.21u {vmid-2m}
+ 100.2u {vmid-2m} 100.21u {vmid+2m}
+ 102.2u {vmid+2m} 102.21u {vmid-2m}
+ 104.2u {vmid-2m} 104.21u {vmid+2m})
vvdr vdrsource 0 {vmid}

.subckt latch_inputs outsource vdrsource outlatch vdrlatch
rout outsource out 10k
cout out 0 10p
rvdr vdrsource vdr 40k
cvdr vdr 0 11p
xfilterout out outlatch 0 sky130_fd_pr__res_high_po W=0.35 L=125
xfiltervdr vdr vdrlatch 0 sky130_fd_pr__res_high_po W=0.35 L=125
xholdout outlatch 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1 m=1
xholdvdr vdrlatch 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1 m=1
.ends latch_inputs
xinputs outsource vdrsource outlatch vdrlatch latch_inputs

* device under test and its load
xlatch vddlatch 0 pd outlatch vdrlatch lclk dec tw_latch
xload dec 0 0 vdd vdd decload sky130_fd_sc_hd__inv_1
cdec dec 0 10f

* A second copy of the latch and its input networks, with its inputs
* swapped, so that the -2 mV level gives a rising dec after pd has cleared it.
xinputsswapped outsource vdrsource outlatch2 vdrlatch2 latch_inputs
xswapped vdd 0 pd vdrlatch2 outlatch2 lclk decswapped tw_latch
xloadswapped decswapped 0 0 vdd vdd decloadswapped sky130_fd_sc_hd__inv_1
cdecswapped decswapped 0 10f

.save v(dec) v(decswapped) v(lclk) v(supplyref) i(vlatch)

* A 1 ns largest step with trtol=1 keeps the decisions, the resolve time and the
* latch's trip point of the 0.1 ns step in an eighth of the time (see "CPU time of
* the benches"). A 2 ns step moved the trip point by up to 4 mV, with or without trtol=1.
.options trtol=1

.control
tran 0.1n 106u 0 1n
let half = v(supplyref)[0] / 2

* decisions, the last two of each level, sampled at the end of evaluation
let start = vector(7)
let expected = vector(7)
let start[0] = 2.2u
let expected[0] = 1
let start[1] = 14.2u
let expected[1] = 0
let start[2] = 26.2u
let expected[2] = 1
let start[3] = 38.2u
let expected[3] = 1
let start[4] = 50.2u
let expected[4] = 0
let start[5] = 62.2u
let expected[5] = 0
let start[6] = 74.2u
let expected[6] = 1
let decision_errors = 0
let level = 0
while level < 7
  let check = 0
  while check < 2
    let tsample = start[$&level] + 9.7u + 2u * check
    meas tran dsample find v(dec) at=$&tsample
    meas tran dswapped find v(decswapped) at=$&tsample
    let got = dsample gt half
    let gotswapped = dswapped gt half
    let decision_errors = decision_errors + abs(got - expected[$&level])
    let decision_errors = decision_errors + abs(gotswapped - 1 + expected[$&level])
    let check = check + 1
  end
  let level = level + 1
end

* decisions that alternate, the first after the pd release left out
let k = 1
while k < 9
  let tsample = 89.9u + 2u * k
  meas tran dsample find v(dec) at=$&tsample
  meas tran dswapped find v(decswapped) at=$&tsample
  let expected_now = 1 - (k - 2 * floor(k / 2))
  let decision_errors = decision_errors + abs((dsample gt half) - expected_now)
  let decision_errors = decision_errors + abs((dswapped gt half) - 1 + expected_now)
  let k = k + 1
end

* dec over each reset half-cycle with pd low, lclk falling to rising
* A move of a tenth of the supply counts as an error.
let hold_errors = 0
let k = 0
while k < 41
  let tstart = 4u + 2u * k
  let tstop = 4.999u + 2u * k
  if (k ne 16) and (k ne 28)
    meas tran holdmax max v(dec) from=$&tstart to=$&tstop
    meas tran holdmin min v(dec) from=$&tstart to=$&tstop
    let hold_errors = hold_errors + ((holdmax - holdmin) gt 0.2 * half)
    meas tran holdmax max v(decswapped) from=$&tstart to=$&tstop
    meas tran holdmin min v(decswapped) from=$&tstart to=$&tstop
    let hold_errors = hold_errors + ((holdmax - holdmin) gt 0.2 * half)
  end
  let k = k + 1
end

* resolve time for a settled 2 mV of each sign, to dec at half supply
meas tran resolve_plus trig v(lclk) val=$&half td=36.9u rise=1 targ v(dec) val=$&half td=36.9u rise=1
meas tran resolve_minus trig v(lclk) val=$&half td=60.9u rise=1 targ v(decswapped) val=$&half td=60.9u rise=1
let resolve_ns = 1e9 * max(resolve_plus, resolve_minus)

* supply charge over eight decisions, idle and power-down current
meas tran charge integ i(vlatch) from=40u to=56u
let charge_fc = 1e15 * charge / 8
meas tran idle_reset avg i(vlatch) from=72.4u to=72.95u
meas tran idle_hold avg i(vlatch) from=71.4u to=71.95u
let idle_na = 1e9 * max(abs(idle_reset), abs(idle_hold))
meas tran pd_current avg i(vlatch) from=87.4u to=88.4u
let pd_na = 1e9 * abs(pd_current)
meas tran dec_pd_v find v(dec) at=88.4u

echo "decision_errors = $&decision_errors"
echo "hold_errors = $&hold_errors"
echo "resolve_ns = $&resolve_ns"
echo "charge_fc = $&charge_fc"
echo "idle_na = $&idle_na"
echo "pd_na = $&pd_na"
echo "dec_pd_v = $&dec_pd_v"
rusage time
.endc
.end
