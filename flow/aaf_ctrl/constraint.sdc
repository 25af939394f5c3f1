# ----------------------------------------------------------------------------
# constraint.sdc       Timing constraints of aaf_ctrl
# ----------------------------------------------------------------------------

# Port delays count from the mean clock arrival (at_mean_arrival)
source /opt/signoff/sdc.tcl

set period         1000.0
set async_inputs   [get_ports {rst_n pd rng}]
set async_bound    10.0

# ---------------------------------------------------------------- clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ---------------------------------------------------------------- derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---------------------------------------------------------------- ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [all_inputs]
set_load 0.01 [all_outputs]

set outside [at_mean_arrival clk]
set_output_delay {*}$outside -max 2.0 [get_ports ready]
set_output_delay {*}$outside -min 0.0 [get_ports ready]

# ---------------------------------------------------------------- asynchronous inputs
# The input delays only start the paths, so that every one is timed.
set_input_delay {*}$outside -max 2.0 $async_inputs
set_input_delay {*}$outside -min 0.0 $async_inputs

# rst_n, pd and rng are asynchronous and synchronised inside, so they keep a bound and no hold check.
set_max_delay $async_bound -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs
