# ==============================================================================
# selftest_seq.sdc  20 MHz clock, port budgets and 5 % derate
# ==============================================================================

current_design selftest_seq

set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
# The control register and the auxiliary ADC share clk. rf_ack comes from the
# tester and is synchronised inside, so its budget is only a bound.
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay  [expr $clk_period * 0.2] -clock clk $inputs
set_output_delay [expr $clk_period * 0.2] -clock clk [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_2 $inputs
set_load 0.02 [all_outputs]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
