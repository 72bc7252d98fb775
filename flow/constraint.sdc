current_design wakeup_counter

set period 10.0
set io_fraction 0.2

# reference clock
create_clock -name clk_ref -period $period [get_ports clk_ref]
set_clock_uncertainty -setup 0.2 [get_clocks clk_ref]
set_clock_uncertainty -hold 0.05 [get_clocks clk_ref]
set_clock_transition 0.15 [get_clocks clk_ref]

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_input_delay [expr {$period * $io_fraction}] -clock clk_ref [get_ports pd]
set_output_delay [expr {$period * $io_fraction}] -clock clk_ref [get_ports clk_ok]

# pd is asynchronous to clk_ref, clears every register and parks the gated
# clock high. Its release is resynchronised, so the recovery paths and the
# path into the clock gate keep a one-period bound and the removal check is
# dropped.
set_max_delay $period -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
