# ---------------------------------------------------------------------------
# constraint.sdc  Timing constraints of the trim state machine
# ---------------------------------------------------------------------------

current_design trim_sar

# Clock
set period 200000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Ports
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y $inputs
set_load 0.01 [all_outputs]

# start and cmp are asynchronous and pass two-flop synchronisers, so their
# input delay only bounds the wire to the first flop. rst_n is released in
# the clock's domain and is timed by recovery and removal.
set_input_delay  [expr {0.2 * $period}] -clock clk $inputs
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
