# ns_ctrl constraints

source /opt/signoff/sdc.tcl

set clk_period 40.0
set io_budget  [expr {0.2 * $clk_period}]

# Create the 25 MHz clock, propagated once the tree is built
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# Set drivers and loads
set inputs  [get_ports {line_start dcs_en cmp[*] raw}]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 $outputs

# Derate cells and nets by 5% early and late
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay

# Budget the ports against the mean clock arrival
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max $io_budget $inputs
set_input_delay {*}$outside -min 0.5 $inputs
set_output_delay {*}$outside -max $io_budget $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# Bound the asynchronous reset instead of timing it to clk. rst_n is released without
# regard to clk, so its paths keep a 20 ns bound and no removal check.
set_max_delay 20.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
