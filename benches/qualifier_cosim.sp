teawake qualifier co-simulation: Icarus through d_cosim, driven from sources
.include ../spice/tw_qualifier.spice

vsupply vdd 0 {vdd}

* clkg: 500 kHz, falling edges at every even microsecond
vclksource clkgsource 0 pulse(0 {vdd} 1u 3n 3n 0.997u 2u)
rclk clkgsource clkg 1k
cclk clkg 0 5f

* pd released at 0.5 us, pulsed from 110 to 111 us
vpdsource pdsource 0 pwl(0 {vdd} 0.5u {vdd} 0.503u 0 110u 0 110.003u {vdd} 111u {vdd} 111.003u 0)
rpd pdsource pd 1k
cpd pd 0 5f

* dec: one miss on the 20th edge (40 us) and one on the edge at 208 us
vdecsource decsource 0 pwl(0 {vdd} 39u {vdd} 39.003u 0 41u 0 41.003u {vdd}
+ 207u {vdd} 207.003u 0 209u 0 209.003u {vdd})
rdec decsource dec 1k
cdec dec 0 5f

xqualifier vdd 0 clkg pd dec wake tw_qualifier
cwake wake 0 10f

.save v(vdd) v(wake) v(clkg) v(pd) v(dec)

.control
tran 10n 214u
let half = v(vdd)[0] / 2
let cosim_errors = 0

* the miss at 40 us restarts the count, so no wake before the 52nd edge
meas tran early max v(wake) from=1u to=103.9u
let cosim_errors = cosim_errors + (early gt half)

* wake on the 32nd consecutive high after the miss
meas tran wake_first find v(wake) at=104.5u
let cosim_errors = cosim_errors + (wake_first lt half)
meas tran wake_time when v(wake)=$&half rise=1

* pd clears wake at once
meas tran wake_pd find v(wake) at=111.5u
let cosim_errors = cosim_errors + (wake_pd gt half)

* after release 16 edges are ignored, then 32 are counted
meas tran late max v(wake) from=111.5u to=205.9u
let cosim_errors = cosim_errors + (late gt half)
meas tran wake_again find v(wake) at=206.5u
let cosim_errors = cosim_errors + (wake_again lt half)

* one miss clears wake
meas tran wake_held find v(wake) at=207.5u
let cosim_errors = cosim_errors + (wake_held lt half)
meas tran wake_miss find v(wake) at=208.5u
let cosim_errors = cosim_errors + (wake_miss gt half)

let wake_us = wake_time * 1e6
echo "cosim_errors = $&cosim_errors"
echo "wake_us = $&wake_us"
.endc
.end
