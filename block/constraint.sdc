# Register bank constraints; the clock tree is our cells in the RTL, so the clock is propagated
current_design widedrive_regbank

set clock_period 10.0
create_clock -name clk -period $clock_period [get_ports clk]
set_propagated_clock [get_clocks clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]

set non_clock_inputs [lsearch -inline -all -not -exact [all_inputs] [get_ports clk]]
set_input_delay [expr {0.2 * $clock_period}] -clock clk $non_clock_inputs
set_output_delay [expr {0.2 * $clock_period}] -clock clk [all_outputs]
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $non_clock_inputs
