# pintail_testctl on the 40 MHz bunch clock

current_design pintail_testctl

set period 25.0
set port_share 0.2
set port_delay [expr {$period * $port_share}]

# clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# port electrical
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# period comes from the tester and is held while test mode runs
set_input_delay -clock clk -max $port_delay [get_ports {period[*]}]
set_input_delay -clock clk -min 0.5 [get_ports {period[*]}]

# registered outputs
set_output_delay -clock clk -max $port_delay [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Asynchronous inputs get a zero reference delay so that no port is left
# unconstrained. The bound and the hold exception below are what time them.
set_input_delay -clock clk 0.0 [get_ports {test_en rst_n por_n}]

# test_en has no clock of its own and lands on the first synchronizer stage,
# so it keeps only a wire bound of one port share and no hold check.
set_max_delay -ignore_clock_latency $port_delay -from [get_ports test_en]
set_false_path -hold -from [get_ports test_en]

# rst_n and por_n are asynchronous too and reach only the two reset
# synchronizer stages. A release that misses recovery or removal there costs
# one clock of ready and no state, because the second stage lets the rest of
# the controller go on a timed edge. The wire bound stays and removal is not
# checked.
set_max_delay -ignore_clock_latency $port_delay -from [get_ports {rst_n por_n}]
set_false_path -hold -from [get_ports {rst_n por_n}]
