teawake wakeup: pd released with no field, 15 mV and 50 mV present
.include ../spice/teawake.spice
.include antenna.spice
.include chain_rig.spice

* Four releases in one run, because Icarus under d_cosim runs once per ngspice
* process. The clock falls at every even microsecond, which is the edge that the
* divider and the qualifier count.
.param tclk=1u
vpd pd_source 0 pwl(0 {vdd} 3.5u {vdd} 3.503u 0
+ 58u 0 58.003u {vdd} 65.5u {vdd} 65.503u 0
+ 120u 0 120.003u {vdd} 127.98u {vdd} 127.983u 0
+ 164u 0 164.003u {vdd} 172.02u {vdd} 172.023u 0)
* threshold select code 01
vthr1 thr1_source 0 0
vthr0 thr0_source 0 {vdd}

* field through power-down and release: none, 15 mV, then 50 mV for two releases
vfield field 0 pwl(0 0 58u 0 58.003u 15m 120u 15m 120.003u 50m)
benvelope env 0 v = v(field) / tank_gain
xantenna rfin rfb env loop_antenna_env

.save v(xdut.clkg) v(dec) v(wake) v(pd) v(rfin) v(rfb)

.control
tran 2n 208u 0 5n
* carrier between clock edges, so that the edges' kick on rfb stays out
meas tran rfin15_pp pp v(rfin) from=101.2u to=101.9u
meas tran rfin50_pp pp v(rfin) from=199.2u to=199.9u
meas tran rfb50_pp pp v(rfb) from=199.2u to=199.9u
let peak15_mv = rfin15_pp/2*1000
let peak50_mv = rfin50_pp/2*1000
let rfb_over_rfin = rfb50_pp/rfin50_pp
print peak15_mv peak50_mv rfb_over_rfin
set wr_singlescale
set wr_vecnames
wrdata wakeup.txt v(xdut.clkg) v(dec) v(wake) v(pd)
.endc
