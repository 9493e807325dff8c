teawake wakeup: pd released with no field, 15 mV and 50 mV present
.include ../spice/teawake.spice
.include antenna.spice
.include chain_rig.spice

* The field is on from the start, so it is present through power-down and release.
.param tclk=1u trelease=3.5u tsleep=1 pdhigh=0 afield=0
xantenna rfin rfb loop_antenna a1={afield} t1on=0 t1off=1

.save v(xdut.clkg) v(xdut.dec) v(xdut.wake) v(pd) v(rfin) v(rfb)

.control
* EMF for the stated peak at rfin, from the tank's gain at the active operating point
ac lin 1 13.56meg 13.56meg
let tank_gain = abs(v(rfin))[0]
print tank_gain
let emf0 = 0
let emf15 = 15e-3/tank_gain
let emf50 = 50e-3/tank_gain
alterparam pdhigh = 1
set wr_singlescale
set wr_vecnames

* nofield
alterparam afield = $&emf0
alterparam trelease = 3.5u
reset
tran 2n 68u 0 5n
wrdata wakeup_nofield.txt v(xdut.clkg) v(xdut.dec) v(xdut.wake) v(pd)

* field15
alterparam afield = $&emf15
alterparam trelease = 3.5u
reset
tran 2n 68u 0 5n
wrdata wakeup_field15.txt v(xdut.clkg) v(xdut.dec) v(xdut.wake) v(pd)

* field50_fall_before
alterparam afield = $&emf50
alterparam trelease = 3.98u
reset
tran 2n 68u 0 5n
wrdata wakeup_field50_fall_before.txt v(xdut.clkg) v(xdut.dec) v(xdut.wake) v(pd)

* field50_fall_after
alterparam afield = $&emf50
alterparam trelease = 4.02u
reset
tran 2n 68u 0 5n
wrdata wakeup_field50_fall_after.txt v(xdut.clkg) v(xdut.dec) v(xdut.wake) v(pd)
meas tran rfin_pp pp v(rfin) from=50u to=60u
meas tran rfb_pp pp v(rfb) from=50u to=60u
let peak50_mv = rfin_pp/2*1000
let rfb_over_rfin = rfb_pp/rfin_pp
print peak50_mv rfb_over_rfin

* field50_rise_before
alterparam afield = $&emf50
alterparam trelease = 2.98u
reset
tran 2n 68u 0 5n
wrdata wakeup_field50_rise_before.txt v(xdut.clkg) v(xdut.dec) v(xdut.wake) v(pd)

* field50_rise_after
alterparam afield = $&emf50
alterparam trelease = 3.02u
reset
tran 2n 68u 0 5n
wrdata wakeup_field50_rise_after.txt v(xdut.clkg) v(xdut.dec) v(xdut.wake) v(pd)
.endc
