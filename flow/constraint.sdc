# testcount timing
current_design testcount

# 2.56 MHz in use, constrained at 10 MHz for margin
set period 100.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 1.0 [get_clocks clk]

# The bit settles within 20 ns of the rising edge in use; 40% of the period is allowed here
set_input_delay [expr {0.4 * $period}] -clock clk [get_ports bit_in]

# test_en and test_neg are asynchronous and enter two-flop synchronisers
set_input_delay [expr {0.2 * $period}] -clock clk [get_ports {test_en test_neg}]

# Time rst_n's release against the clock, for recovery and removal
set_input_delay [expr {0.2 * $period}] -clock clk [get_ports rst_n]

set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
set_load 0.05 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs -no_clocks]
