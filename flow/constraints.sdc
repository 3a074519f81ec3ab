current_design errcap_seq

create_clock -name clk -period 5.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set inputs [get_ports {reset start}]
set outputs [all_outputs]

# bench drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $inputs
set_load 0.01 $outputs

# the bench drives reset and start 0.5 to 1.0 ns after the rising edge
set_input_delay -clock clk -max 1.0 $inputs
set_input_delay -clock clk -min 0.5 $inputs

# the bench samples every output 0.25 ns before each clock edge and both edges are constrained,
# because the phases rise on the rising edge and fall on the falling one
set_output_delay -clock clk -max 0.25 $outputs
set_output_delay -clock clk -min 0.0 $outputs
set_output_delay -clock clk -clock_fall -max 0.25 -add_delay $outputs
set_output_delay -clock clk -clock_fall -min 0.0 -add_delay $outputs

set_timing_derate -early 0.95
set_timing_derate -late 1.05
