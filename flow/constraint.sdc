current_design bourdac_ctrl

# the fast mode's bit period is 200 ns; the block is constrained ten times tighter so that the slack shows the margin
set period 20.0
set budget [expr {0.2 * $period}]

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_input_delay -clock clk $budget [all_inputs -no_clocks]
set_output_delay -clock clk $budget [all_outputs]
set_load 0.02 [all_outputs]

# 5% on cells and nets, both sides
set_timing_derate -early 0.95
set_timing_derate -late 1.05
