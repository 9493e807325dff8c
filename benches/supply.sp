teawake supply: active, then power-down with the clock running
.include ../spice/teawake.spice
.include antenna.spice
.include chain_rig.spice

.param tclk=1u
vpd pd_source 0 pwl(0 {vdd} 2u {vdd} 2.003u 0 55u 0 55.003u {vdd})
* threshold select code 01
vthr1 thr1_source 0 0
vthr0 thr0_source 0 {vdd}
xantenna rfin rfb loop_antenna

.save i(vsupply) v(dec)

.control
tran 5n 90u 0 50n
meas tran active_avg avg i(vsupply) from=30u to=50u
meas tran sleep_avg avg i(vsupply) from=70u to=90u
let active_ua = -active_avg*1e6
let pd_na = -sleep_avg*1e9
print active_ua pd_na
.endc
