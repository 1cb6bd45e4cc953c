# tia4_seq: the 1 MHz bench clock on the 1.8 V logic rail
current_design tia4_seq

set period 1000.0
set input_max [expr {0.2 * $period}]
set input_min 1.0
set output_max [expr {0.2 * $period}]
set output_min 0.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

# inputs and outputs
set inputs [all_inputs -no_clocks]
set_input_delay -max $input_max -clock clk $inputs
set_input_delay -min $input_min -clock clk $inputs
set_output_delay -max $output_max -clock clk [all_outputs]
set_output_delay -min $output_min -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 [all_outputs]

# 5% on every delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05
