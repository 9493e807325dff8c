# Qualifier constraints, read by the flow and by qualifier_timing.tcl
current_design qualifier

# 500 kHz clock from the clock generator
set period 2000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Port budgets of a quarter of the period (500 ns), from the rising edge of clk.
# The latch resolves dec within 100 ns of that edge, and the registers sample it
# on the falling edge. rst follows pd, with which the clock generator also gates
# clk. wake leaves the macro, and its reader gets the same quarter.
set budget [expr {0.25 * $period}]
set_input_delay -clock clk -max $budget [get_ports {dec rst}]
set_input_delay -clock clk -min 0.0 [get_ports {dec rst}]
set_output_delay -clock clk -max $budget [get_ports wake]
set_output_delay -clock clk -min 0.0 [get_ports wake]

# Drivers, and 10 fF on wake
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {clk dec rst}]
set_load 0.01 [get_ports wake]

# 5 percent on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
