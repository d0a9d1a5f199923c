current_design pa_cal

set period 6.557
set io_share 0.3

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ports
set inputs [all_inputs -no_clocks]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 $outputs

# dec, start and the override come from logic on the same divided clock
set_input_delay -max [expr {$period * $io_share}] -clock clk $inputs
set_input_delay -min [expr {$period * 0.1}] -clock clk $inputs
set_output_delay -max [expr {$period * $io_share}] -clock clk $outputs
set_output_delay -min 0 -clock clk $outputs

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
