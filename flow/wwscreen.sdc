current_design wwscreen

set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_max_fanout 8 [current_design]

# MACRO PINS
# The macro's CLK is taken as the clk port itself, with no skew between them. Its setup and hold
# are output delays at the rising edge, and CE needs t_wake before the edge.
set macro_inputs [get_ports {ce we tm_ww a[*] d[*]}]
set_output_delay -clock clk -max 0.5 $macro_inputs
set_output_delay -clock clk -min -0.3 $macro_inputs
set_output_delay -clock clk -max 8.0 [get_ports ce]
set_load 0.01 $macro_inputs

# Q is valid 5 ns after the edge, but may change right at it.
set_input_delay -clock clk -max 5.0 [get_ports {q[*]}]
set_input_delay -clock clk -min 0.0 [get_ports {q[*]}]
set_driving_cell -lib_cell sg13g2_inv_1 [get_ports {q[*]}]

# TESTER PINS
# rst, start and the results are synchronous to clk, and a fifth of the period is left outside.
set tester_inputs [get_ports {rst start}]
set tester_outputs [get_ports {done fail fail_pass fail_address[*] fail_mask[*]}]
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] $tester_inputs
set_input_delay -clock clk -min 0.0 $tester_inputs
set_driving_cell -lib_cell sg13g2_buf_1 $tester_inputs
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] $tester_outputs
set_output_delay -clock clk -min 0.0 $tester_outputs
set_load 0.01 $tester_outputs
