teawake select_chain: each end code below its threshold peak, then above it
.include ../spice/teawake.spice
.include antenna.spice
.include chain_rig.spice

* One run, because Icarus under d_cosim runs once per ngspice process. Code 11 is released at
* 2 us into a field at 0.8 times its threshold peak, which steps to 1.2 times at 70 us. pd then
* rises, thr changes to 00 under pd, and code 00 is released at 176 us into 0.8 times its own
* peak. That field goes off at 244 us, comes back at 0.8 times at 254 us and steps to 1.2 times
* at 290 us. Code 01's peak lies between the two fields of either code, so a select that did
* nothing would fail one row of each pair.
* The peaks, 55.5 and 24.8 mV at typical, come from the detector bench's threshold codes
* (`signoff sim signoff/teawake.toml detector --corner typical`, schematic tw_det).
.param tclk=1u peak11=55.5m peak00=24.8m
vpd pd_source 0 pwl(0 {vdd} 2u {vdd} 2.003u 0 172u 0 172.003u {vdd} 176u {vdd} 176.003u 0)
vthr1 thr1_source 0 pwl(0 {vdd} 174u {vdd} 174.003u 0)
vthr0 thr0_source 0 pwl(0 {vdd} 174u {vdd} 174.003u 0)
vfield field 0 pwl(0 {0.8*peak11} 70u {0.8*peak11} 70.003u {1.2*peak11}
+ 174u {1.2*peak11} 174.003u {0.8*peak00} 244u {0.8*peak00} 244.003u 0
+ 254u 0 254.003u {0.8*peak00} 290u {0.8*peak00} 290.003u {1.2*peak00})
benvelope env 0 v = v(field) / tank_gain
xantenna rfin rfb env loop_antenna_env

.save v(xdut.clkg) v(dec) v(wake) v(pd) v(rfin)

.control
tran 2n 390u 0 5n
* carrier between clock edges
meas tran rfin11_low_pp pp v(rfin) from=51.2u to=51.9u
meas tran rfin11_high_pp pp v(rfin) from=101.2u to=101.9u
meas tran rfin00_low_pp pp v(rfin) from=221.2u to=221.9u
meas tran rfin00_high_pp pp v(rfin) from=341.2u to=341.9u
let peak11_low_mv = rfin11_low_pp/2*1000
let peak11_high_mv = rfin11_high_pp/2*1000
let peak00_low_mv = rfin00_low_pp/2*1000
let peak00_high_mv = rfin00_high_pp/2*1000
print peak11_low_mv peak11_high_mv peak00_low_mv peak00_high_mv
set wr_singlescale
set wr_vecnames
wrdata select.txt v(xdut.clkg) v(dec) v(wake) v(pd)
.endc
.end
