teawake latch: both decisions, dec held through reset, resolve time and supply charge

* supplies
vsupply vdd 0 {vdd}
vlatch vdd vddlatch 0
vreference supplyref 0 {vdd}

* pd and latch clock through a real source impedance
vpdsource pdsource 0 pwl(0 {vdd} 2.5u {vdd} 2.503u 0 20.5u 0 20.503u {vdd})
rpd pdsource pd 1k
cpd pd 0 5f
vclksource lclksource 0 pulse(0 {vdd} 1u 3n 3n 0.997u 2u)
rclk lclksource lclk 1k
cclk lclk 0 5f

* inputs
* out from the amplifier with its 10 pF, vdr from the replica follower
* with its 75 um square MIM source capacitor
.param vmid=0.6
vout outsource 0 pwl(0 {vmid+10m}
+ 6.2u {vmid+10m} 6.21u {vmid-10m}
+ 10.2u {vmid-10m} 10.21u {vmid+2m}
+ 12.2u {vmid+2m} 12.21u {vmid+10m}
+ 14.2u {vmid+10m} 14.21u {vmid-2m}
+ 16.2u {vmid-2m} 16.21u {vmid-10m}
+ 18.2u {vmid-10m} 18.21u {vmid+10m})
rout outsource out 10k
cout out 0 10p
vvdr vdrsource 0 {vmid}
rvdr vdrsource vdr 40k
cvdr vdr 0 11p

* device under test and its load
xlatch vddlatch 0 pd out vdr lclk dec tw_latch
xload dec 0 0 vdd vdd decload sky130_fd_sc_hd__inv_1
cdec dec 0 10f

.control
tran 0.1n 22.5u
let half = v(supplyref)[0] / 2

* decisions, sampled at the end of each evaluation
let expected = vector(9)
let expected[0] = 1
let expected[1] = 1
let expected[2] = 0
let expected[3] = 0
let expected[4] = 1
let expected[5] = 1
let expected[6] = 0
let expected[7] = 0
let expected[8] = 1
let decision_errors = 0
let hold_errors = 0
let k = 0
while k < 9
  let tsample = 3.9u + 2u * k
  meas tran dsample find v(dec) at=$&tsample
  let got = dsample gt half
  let decision_errors = decision_errors + abs(got - expected[$&k])
  let k = k + 1
end

* dec over each reset half-cycle with pd low, lclk falling to rising
* A move of a tenth of the supply counts as an error.
let k = 0
while k < 8
  let tstart = 4u + 2u * k
  let tstop = 4.999u + 2u * k
  meas tran holdmax max v(dec) from=$&tstart to=$&tstop
  meas tran holdmin min v(dec) from=$&tstart to=$&tstop
  let hold_errors = hold_errors + ((holdmax - holdmin) gt 0.2 * half)
  let k = k + 1
end

* resolve time for 2 mV, to dec at half supply
meas tran resolve_rise trig v(lclk) val=$&half rise=6 targ v(dec) val=$&half rise=2
meas tran resolve_fall trig v(lclk) val=$&half rise=8 targ v(dec) val=$&half fall=2
let resolve_ns = 1e9 * max(resolve_rise, resolve_fall)

* supply charge over eight decisions, idle and power-down current
meas tran charge integ i(vlatch) from=4u to=20u
let charge_fc = 1e15 * charge / 8
meas tran idle_reset avg i(vlatch) from=18.4u to=18.95u
meas tran idle_hold avg i(vlatch) from=17.4u to=17.95u
let idle_na = 1e9 * max(abs(idle_reset), abs(idle_hold))
meas tran pd_current avg i(vlatch) from=21.4u to=22.4u
let pd_na = 1e9 * abs(pd_current)
meas tran dec_pd_v find v(dec) at=22.4u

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
