teawake powerup: supply ramped from 0 V in 20 us with pd held low, no field, clock running
.include ../spice/teawake.spice
.include antenna.spice

* Figures: wake_powerup is 1 if wake stands above a quarter of the supply at any time once the
* supply has passed 0.5 V, which flags a wake raised or left unknown (the bridge drives an
* unknown at half the supply). above_powerup counts the above-threshold decisions after the
* 16 that the qualifier ignores once the bias releases its reset.
.param tramp=20u

* rig as in chain_rig.spice, with the supply, the clock and pd on the ramp
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
vclockunit clock_unit 0 pulse(0 1 1u 3n 3n 997n 2u)
bclock clock_source 0 v = v(clock_unit) * v(vdd)
rclock clock_source clk 1k
cclock clk 0 5f
vpd pd_source 0 0
rpd pd_source pd 1k
cpd pd 0 5f
* threshold select code 01, thr0 tied to the ramping supply
vthr1 thr1_source 0 0
bthr0 thr0_source 0 v = v(vdd)
rthr1 thr1_source thr1 1k
cthr1 thr1 0 5f
rthr0 thr0_source thr0 1k
cthr0 thr0 0 5f
xdut vdd 0 rfin rfb clk pd wake dec thr1 thr0 teawake
cwake wake 0 10f
cdec dec 0 10f

* no field
venvelope env 0 0
xantenna rfin rfb env loop_antenna_env

.save v(vdd) v(wake) v(dec) v(xdut.clkg) v(xdut.reset)

.control
* 20 ns largest step, since there is no carrier; 5 ns gives the same figures at all three corners (CPU time notes)
tran 2n 200u 0 20n
let half = v(vdd)[length(v(vdd)) - 1] / 2

* wake above a quarter of the supply once the supply has passed 0.5 V
meas tran tsupply when v(vdd)=0.5 rise=1
let wake_high = v(wake) - v(vdd) / 4
meas tran wake_peak max wake_high from=$&tsupply to=200u
let wake_powerup = wake_peak gt 0

* the qualifier's reset ends with the bias's start-up kick
let reset_low = v(xdut.reset) - v(vdd) / 2
meas tran treset when reset_low=0 fall=last
let reset_us = treset * 1e6

* decisions read 5 ns before each falling edge of clkg after the reset, the first 16 ignored
let above_powerup = 0
let decisions = 0
let k = 17
let tprevious = 0
while k lt 200
  meas tran tedge when v(xdut.clkg)=$&half fall=$&k td=$&treset
  if tedge le tprevious
    break
  end
  if tedge gt 197.5u
    break
  end
  let tprevious = tedge
  let tread = tedge - 5n
  meas tran bit find v(dec) at=$&tread
  let above_powerup = above_powerup + (bit gt half)
  let decisions = decisions + 1
  let k = k + 1
end

print wake_powerup above_powerup decisions reset_us
rusage time
.endc
.end
