* chain bench rig: supply, clock and pd drivers, the macro and its loads
* The deck supplies tclk (first clock rise) and the pd, thr1 and thr0 waveforms at nodes
* pd_source, thr1_source and thr0_source.

vsupply vdd 0 {vdd}

* 500 kHz clock, 3 ns edges, through a driver's impedance
vclock clock_source 0 pulse(0 {vdd} {tclk} 3n 3n 997n 2u)
rclock clock_source clk 1k
cclock clk 0 5f

* power-down, asynchronous
rpd pd_source pd 1k
cpd pd 0 5f

* macro and the logic it drives
* threshold select, static
rthr1 thr1_source thr1 1k
cthr1 thr1 0 5f
rthr0 thr0_source thr0 1k
cthr0 thr0 0 5f

xdut vdd 0 rfin rfb clk pd wake dec thr1 thr0 teawake
cwake wake 0 10f
cdec dec 0 10f
