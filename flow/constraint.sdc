# peak_search constraints, 50 MHz

source /opt/signoff/sdc.tcl

create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads. Each output drives an sg13g2_buf_1 or _2 in the analog
# part (3 fF at most) and its wire, so 10 fF is taken.
set inputs [get_ports {rst_n enable decide}]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs
set_load 0.010 $outputs

# Port budgets count from the mean clock arrival at the registers, so they
# follow the tree once ::clock_tree_built is set. decide is held by the
# comparator's SR latch for a whole cycle before it is sampled, so the
# single-cycle budget here is conservative.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 2.0 $inputs
set_input_delay {*}$outside -min 0.1 $inputs
set_output_delay {*}$outside -max 2.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs
