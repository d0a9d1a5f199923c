current_design pa_cal

set period 6.557
set io_share 0.3

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ports
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 $outputs

# dec
# the latch holds at the first turn-on after the rising edge (within one carrier period,
# 0.41 ns), resolves a 1 mV input in 2.3 ns at ss_cold and keeps dec until at least 40 ps
# after the next rising edge, where pa_cal takes it.
set_input_delay -max 2.8 -clock clk [get_ports dec]
set_input_delay -min 0.04 -clock clk [get_ports dec]

# rst_n and start enter through their own synchronisers
set_false_path -from [get_ports {rst_n start}]

# overrides are static while they are in use
set_false_path -from [get_ports {ovr_en ovr_code[*] ovr_trim[*]}]

# outputs, with a share of the period for the buffers and wires beyond them
set_output_delay -max [expr {$period * $io_share}] -clock clk $outputs
set_output_delay -min 0 -clock clk $outputs

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
