# spine block constraints.  Every number is the specification's (blocks
# section of the specification file); tcl/odax/block.tcl reads each line
# below and stops the flow if a value differs from the specification or a
# line is not one it knows.  Units: ns, pF.
current_design spine
create_clock -name clk -period 5.0 [get_ports clk]
set_clock_uncertainty 0.10 [get_clocks clk]
set_input_delay 1.0 -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 1.0 -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [delete_from_list [all_inputs] [get_ports clk]]
set_load 0.010 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_max_transition 1.0 [current_design]
set_max_capacitance 0.20 [current_design]
set_max_fanout 8 [current_design]
