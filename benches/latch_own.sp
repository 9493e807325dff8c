teawake latch_own: decisions of tw_latch alone, ideal clock and inputs

vsupply vdd 0 {vdd}

* pd clears dec in the first reset, lclk as in the latch bench
vpdsource pdsource 0 pwl(0 {vdd} 0.5u {vdd} 0.503u 0)
rpd pdsource pd 1k
cpd pd 0 5f
vclksource lclksource 0 pulse(0 {vdd} 1u 3n 3n 0.997u 2u)
rclk lclksource lclk 1k
cclk lclk 0 5f

* inp about inn at 0.6 V, a new level in each reset half-cycle
* +10, -10, +10, -10, +2, -2, +2, -2 mV, so every decision flips dec
.param vmid=0.6
vinp inp 0 pwl(0 {vmid+10m}
+ 2.5u {vmid+10m} 2.51u {vmid-10m}
+ 4.5u {vmid-10m} 4.51u {vmid+10m}
+ 6.5u {vmid+10m} 6.51u {vmid-10m}
+ 8.5u {vmid-10m} 8.51u {vmid+2m}
+ 10.5u {vmid+2m} 10.51u {vmid-2m}
+ 12.5u {vmid-2m} 12.51u {vmid+2m}
+ 14.5u {vmid+2m} 14.51u {vmid-2m})
vinn inn 0 {vmid}

xlatch vdd 0 pd inp inn lclk dec tw_latch
xload dec 0 0 vdd vdd decload sky130_fd_sc_hd__inv_1
cdec dec 0 10f

.save v(dec) v(vdd)
.options trtol=1

.control
tran 0.1n 16.2u 0 1n
let half = v(vdd)[0] / 2

* dec near the end of each evaluation
let expected = vector(8)
let expected[0] = 1
let expected[1] = 0
let expected[2] = 1
let expected[3] = 0
let expected[4] = 1
let expected[5] = 0
let expected[6] = 1
let expected[7] = 0
let decision_errors = 0
let k = 0
while k < 8
  let tsample = 1.9u + 2u * k
  meas tran dsample find v(dec) at=$&tsample
  let got = dsample gt half
  let decision_errors = decision_errors + abs(got - expected[$&k])
  let k = k + 1
end
echo "decision_errors = $&decision_errors"
.endc
.end
