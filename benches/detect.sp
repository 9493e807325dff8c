teawake detect: a 15 mV burst, then a 50 mV burst
.include ../spice/teawake.spice
.include antenna.spice
.include chain_rig.spice

.param tclk=1u trelease=2u tsleep=1 pdhigh=0
.param t15on=40u t15off=140u t50on=160u t50off=280u
.param a15=0 a50=0
xantenna rfin rfb loop_antenna a1={a15} t1on={t15on} t1off={t15off} a2={a50} t2on={t50on} t2off={t50off}

.save v(xdut.clkg) v(xdut.dec) v(xdut.wake) v(rfin) v(rfb)

.control
* EMF for the stated peak at rfin, from the tank's gain at the active operating point
ac lin 1 13.56meg 13.56meg
let tank_gain = abs(v(rfin))[0]
print tank_gain
let emf15 = 15e-3/tank_gain
let emf50 = 50e-3/tank_gain
alterparam a15 = $&emf15
alterparam a50 = $&emf50
alterparam pdhigh = 1
reset

tran 2n 270u 0 5n
meas tran rfin15_pp pp v(rfin) from=100u to=120u
meas tran rfin50_pp pp v(rfin) from=200u to=220u
let peak15_mv = rfin15_pp/2*1000
let peak50_mv = rfin50_pp/2*1000
print peak15_mv peak50_mv
set wr_singlescale
set wr_vecnames
wrdata detect.txt v(xdut.clkg) v(xdut.dec) v(xdut.wake)
.endc
