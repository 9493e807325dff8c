* tw_qualifier: burst qualifier in Icarus through d_cosim

.subckt tw_qualifier vdd vss clkg pd dec wake

* bridges into the logic
* The thresholds sit at half the corner's supply with no band between them,
* because an unknown state on clkg would give Verilog two falling edges.
aqualifier_in [clkg pd dec] [clk_digital rst_digital dec_digital] qualifier_input
.model qualifier_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n

* logic, ports in the order clk rst dec, then wake
aqualifier [clk_digital rst_digital dec_digital] [wake_digital] qualifier_logic
.model qualifier_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/qualifier.vvp"]

* bridge out of the logic
aqualifier_out [wake_digital] [wake] qualifier_output
.model qualifier_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2n t_fall=2n

.ends tw_qualifier
