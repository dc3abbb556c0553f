# Correlator constraints, 4 MHz slicer clock
create_clock -name clk -period 250 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# on-chip variation, cells and nets
set_timing_derate -cell_delay -early 0.95
set_timing_derate -cell_delay -late 1.05
set_timing_derate -net_delay -early 0.95
set_timing_derate -net_delay -late 1.05

# port drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The slicer's latch changes q after the rising edge that decides it, and the
# correlator registers q on the falling edge. Half of the 125 ns between them
# is left to the slicer.
set_input_delay -clock clk -max 62.5 [get_ports q]
set_input_delay -clock clk -min 0 [get_ports q]

# address pins, static while en is high
set_input_delay -clock clk -max 62.5 [get_ports {addr[*]}]
set_input_delay -clock clk -min 0 [get_ports {addr[*]}]

# en and ready are asynchronous and reach only the flip-flops' reset pins.
# Their release is bounded, and no hold applies.
set_max_delay 10 -ignore_clock_latency -from [get_ports {en ready}]
set_false_path -hold -from [get_ports {en ready}]

# flag to the radio's controller
set_output_delay -clock clk -max 62.5 [get_ports flag]
set_output_delay -clock clk -min 0 [get_ports flag]
