* threshold bench body: slow amplitude ramp up and down between alow and ahigh,
* which the deck that includes it sets
.include ../spice/teawake.spice
.include antenna.spice
.include chain_rig.spice

.param tclk=1u
vpd pd_source 0 pwl(0 {vdd} 2u {vdd} 2.003u 0)
* threshold select code 01
vthr1 thr1_source 0 0
vthr0 thr0_source 0 {vdd}

* peak at rfin squared rises linearly, so the detector output ramps at an even rate
vramp ramp 0 pwl(0 0 28u 0 68u 1 108u 0)
benvelope env 0 v = (time > 28u) * sqrt(alow*alow + (ahigh*ahigh - alow*alow) * max(v(ramp), 0)) / tank_gain
xantenna rfin rfb env loop_antenna_env

.save v(xdut.clkg) v(dec) v(xdut.vdm) v(rfin)

.control
* The last decision of the down ramp is taken at 107 us and read before 108 us.
tran 2n 108.2u 0 5n
meas tran rfin_low_pp pp v(rfin) from=29u to=31u
meas tran rfin_high_pp pp v(rfin) from=66u to=68u
let peak_low_mv = rfin_low_pp/2*1000
let peak_high_mv = rfin_high_pp/2*1000
print peak_low_mv peak_high_mv
set wr_singlescale
set wr_vecnames
wrdata threshold.txt v(xdut.clkg) v(dec) v(xdut.vdm)
.endc
