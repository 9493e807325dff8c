* tw_qualifier: burst qualifier in Icarus through d_cosim

.subckt tw_qualifier vdd vss clkg rst dec wake

* The bridges stand for logic on the macro's own supply. During a supply ramp
* they must judge against the rising supply, not the corner's final vdd, so each
* input is scaled by vdd over its final value before the bridge, and the output
* by the inverse after it. The floor of 0.1 V only keeps the division defined.
bclkscaled clkscaled vss v = v(clkg, vss) * {vdd} / max(v(vdd, vss), 0.1)
brstscaled rstscaled vss v = v(rst, vss) * {vdd} / max(v(vdd, vss), 0.1)
bdecscaled decscaled vss v = v(dec, vss) * {vdd} / max(v(vdd, vss), 0.1)

* bridges into the logic
* The thresholds sit at half the corner's supply with no band between them,
* because an unknown state on clkg would give Verilog two falling edges.
aqualifier_in [clkscaled rstscaled decscaled] [clk_digital rst_digital dec_digital] qualifier_input
.model qualifier_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n

* logic, ports in the order clk rst dec, then wake
aqualifier [clk_digital rst_digital dec_digital] [wake_digital] qualifier_logic
.model qualifier_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/qualifier.vvp"]

* bridge out of the logic, then onto the rising supply
aqualifier_out [wake_digital] [wakefull] qualifier_output
.model qualifier_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2n t_fall=2n
bwake wake vss v = v(wakefull) * v(vdd, vss) / {vdd}

.ends tw_qualifier
