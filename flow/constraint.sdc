set period 31.25

create_clock -name xtal_clk -period $period [get_ports xtal_clk]
set_clock_uncertainty -setup 0.25 [get_clocks xtal_clk]
set_clock_uncertainty -hold 0.1 [get_clocks xtal_clk]

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival xtal_clk]

# radio-domain registers on the same clock
set synchronous_inputs [get_ports {rst_n start}]
set_input_delay {*}$outside -max 10.0 $synchronous_inputs
set_input_delay {*}$outside -min 0.5 $synchronous_inputs
set_output_delay {*}$outside -max 10.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

set_input_delay {*}$outside -max 0.0 [get_ports sleep_clk]
set_input_delay {*}$outside -min 0.0 [get_ports sleep_clk]

# sleep_clk is asynchronous to xtal_clk and enters a three-stage synchroniser, so its path keeps a
# bound of a third of the period from the pin and has no hold requirement
set_max_delay 10.0 -ignore_clock_latency -from [get_ports sleep_clk]
set_false_path -hold -from [get_ports sleep_clk]
