current_design sinc3

create_clock -name clk -period 390.625 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

set_max_fanout 8 [current_design]

set inputs [get_ports {rst_n bitstream}]
set outputs [get_ports {data[*] valid}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_load 0.010 $outputs

# budgets count from the mean clock arrival at the registers once the tree exists
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -min 0.1 $inputs
set_input_delay {*}$outside -max 2.0 $inputs
set_output_delay {*}$outside -min 0.0 $outputs
set_output_delay {*}$outside -max 2.0 $outputs
