current_design humbias_ctrl

# VIRTUAL CLOCK
# EN and RANGE are static pins and the block has no register. The clock only
# frames the input and output delays, which leave 6 ns from pin to pin.
set clk_period 10.0
create_clock -name virtual_clock -period $clk_period
set_input_delay  [expr {0.2 * $clk_period}] -clock virtual_clock [all_inputs]
set_output_delay [expr {0.2 * $clk_period}] -clock virtual_clock [all_outputs]

# BOUNDARY
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.05 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
