# ligain_ctrl constraints
set period 100.0
set input_max 20.0
set output_max 20.0

# Test clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# A create_clock drops propagation, so it is restored whenever the SDC is read after the tree.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# Derate for on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Static pins and tester inputs
set_input_delay -clock clk -max $input_max [all_inputs -no_clocks]
set_input_delay -clock clk -min 0.0 [all_inputs -no_clocks]
set_output_delay -clock clk -max $output_max [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# enable clears the reset synchroniser asynchronously, and its release is retimed by the
# synchroniser itself, so its recovery and removal arcs are not timed.
set_false_path -from [get_ports enable] -to [all_registers -async_pins]
