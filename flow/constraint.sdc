# glecor_seq at 100 MHz

current_design glecor_seq

set period 10.0
set port_delay 2.0

create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ports
set_input_delay $port_delay -clock clk [get_ports {RSTW QEN CNT_BIAS[*] CNT_CM[*]}]
set_output_delay $port_delay -clock clk [get_ports {EN ENQ RSTI READY}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# PD is asynchronous to CLK. It sets the flops and the clock gate at once, and its release
# reaches the state only through the two-flop synchroniser, so we bound its delay to half a
# period and drop the hold checks from it.
set_input_delay 0.0 -clock clk [get_ports PD]
set_max_delay [expr {$period / 2}] -ignore_clock_latency -from [get_ports PD]
set_false_path -hold -from [get_ports PD]

# derate, 5% each way
set_timing_derate -late 1.05
set_timing_derate -early 0.95
