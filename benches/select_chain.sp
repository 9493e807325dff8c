teawake select_chain: code 11 on a burst above its threshold, then code 00 below its own
.include ../spice/teawake.spice
.include antenna.spice
.include chain_rig.spice

* One run, because Icarus under d_cosim runs once per ngspice process. Code 11 is released
* at 2 us and gets a burst at 1.2 times its threshold peak from 36 us, after the ignored
* decisions. pd then rises, thr changes to 00 under pd, and code 00 is released at 140 us
* into a field at 0.8 times its own threshold peak, which is already on.
* The peaks, 54.8 and 24.5 mV at typical, come from the detector bench's threshold codes
* (`signoff sim signoff/teawake.toml detector --corner typical`, schematic tw_det).
.param tclk=1u t11on=36u t11off=136u t00on=138u tend=232u
.param peak11=54.8m peak00=24.5m
vpd pd_source 0 pwl(0 {vdd} 2u {vdd} 2.003u 0 136u 0 136.003u {vdd} 140u {vdd} 140.003u 0)
vthr1 thr1_source 0 {vdd}
vthr0 thr0_source 0 pwl(0 {vdd} 138u {vdd} 138.003u 0)
xantenna rfin rfb loop_antenna a1={1.2*peak11/tank_gain} t1on={t11on} t1off={t11off} a2={0.8*peak00/tank_gain} t2on={t00on} t2off={tend}

.save v(xdut.clkg) v(dec) v(wake) v(pd) v(rfin)

.control
tran 2n 232u 0 5n
* carrier between clock edges
meas tran rfin11_pp pp v(rfin) from=101.2u to=101.9u
meas tran rfin00_pp pp v(rfin) from=201.2u to=201.9u
let peak11_mv = rfin11_pp/2*1000
let peak00_mv = rfin00_pp/2*1000
print peak11_mv peak00_mv
set wr_singlescale
set wr_vecnames
wrdata select.txt v(xdut.clkg) v(dec) v(wake) v(pd)
.endc
.end
