current_design sinc3

set period 195.3125
set io_fraction 0.2

create_clock -name clk -period $period [get_ports clk]
set_input_delay [expr {$period * $io_fraction}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {$period * $io_fraction}] -clock clk [all_outputs]

# 5% on every delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
