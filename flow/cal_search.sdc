set period 10000.0
set port_delay [expr {0.2 * $period}]
set port_load 0.01

create_clock -name clk -period $period [get_ports clk]

set inputs [all_inputs -no_clocks]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load $port_load $outputs

set_input_delay -max $port_delay -clock clk $inputs
set_input_delay -min 0.0 -clock clk $inputs
set_output_delay -max $port_delay -clock clk $outputs
set_output_delay -min 0.0 -clock clk $outputs

set_timing_derate -early 0.95
set_timing_derate -late 1.05
