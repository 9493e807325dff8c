teawake detect: a 15 mV burst, then a 50 mV burst
.include ../spice/teawake.spice
.include antenna.spice
.include chain_rig.spice

.param tclk=1u
vpd pd_source 0 pwl(0 {vdd} 2u {vdd} 2.003u 0)
* threshold select code 01
vthr1 thr1_source 0 0
vthr0 thr0_source 0 {vdd}
.param t15on=40u t15off=140u t50on=148u t50off=268u
xantenna rfin rfb loop_antenna a1={15m/tank_gain} t1on={t15on} t1off={t15off} a2={50m/tank_gain} t2on={t50on} t2off={t50off}

.save v(xdut.clkg) v(dec) v(wake) v(rfin) v(pd) v(xdut.vdm) v(xdut.vdr)

.control
* The run ends 102 us after the 50 mV burst starts. A 32nd decision or a wake later than
* its 100 us bar is missing from the record, and the figure then reads failed.
tran 2n 250u 0 5n
* carrier between clock edges
meas tran rfin15_pp pp v(rfin) from=101.2u to=101.9u
meas tran rfin50_pp pp v(rfin) from=201.2u to=201.9u
let peak15_mv = rfin15_pp/2*1000
let peak50_mv = rfin50_pp/2*1000
print peak15_mv peak50_mv
set wr_singlescale
set wr_vecnames
* pd and the detector outputs are for the datasheet's wake-up plot
wrdata detect.txt v(xdut.clkg) v(dec) v(wake) v(pd) v(xdut.vdm) v(xdut.vdr)
.endc
