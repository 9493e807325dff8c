* chopper phases at 1/tperiod, 3 ns edges, 20 ns dead time, through a driver's impedance; c1 is high at t = 0
vc1source c1source 0 pulse({vdd} 0 {tperiod/2-10n} 3n 3n {tperiod/2+17n} {tperiod})
vc1bsource c1bsource 0 pulse(0 {vdd} {tperiod/2-10n} 3n 3n {tperiod/2+17n} {tperiod})
vc2source c2source 0 pulse(0 {vdd} {tperiod/2+10n} 3n 3n {tperiod/2-23n} {tperiod})
vc2bsource c2bsource 0 pulse({vdd} 0 {tperiod/2+10n} 3n 3n {tperiod/2-23n} {tperiod})
rc1 c1source c1 1k
cc1 c1 0 5f
rc1b c1bsource c1b 1k
cc1b c1b 0 5f
rc2 c2source c2 1k
cc2 c2 0 5f
rc2b c2bsource c2b 1k
cc2b c2b 0 5f
