# ------------------------------------------------------------------------------
# constraint.sdc
# Timing constraints of the calibration controller
# ------------------------------------------------------------------------------

current_design loupe_ctrl

# ---------------------------------------------------------------- clock
set period 500.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold  0.1 [get_clocks clk]
set_clock_transition         0.5 [get_clocks clk]

# ---------------------------------------------------------------- derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---------------------------------------------------------------- ports
# hit and rst_n are asynchronous. hit enters a two-flop synchroniser and rst_n
# resets one, so their input delays only bound the wires to those flip-flops.
# The outputs hold steady levels for the analog core's buffers.
set inputs  [get_ports {hit rst_n}]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.01 $outputs

set_input_delay  -clock clk -max [expr {0.2 * $period}] $inputs
set_input_delay  -clock clk -min 0.0 $inputs
set_output_delay -clock clk -max [expr {0.2 * $period}] $outputs
set_output_delay -clock clk -min 0.0 $outputs
