# Constraints of oshtap_ctrl
current_design oshtap_ctrl

set period 2000.0

# chopper clock, 500 kHz rail to rail
create_clock -name clk -period $period [get_ports clk]
# Jitter of the clock source is a matter for setup only: a hold check compares one edge with itself.
set_clock_uncertainty -setup 1.0 [get_clocks clk]

# The inputs of the reset are asynchronous to clk. They clear the synchroniser at once, and its
# two flip-flops retime the release, so no path from them is timed. en, a static input, also
# clears the divider at once.
set_false_path -from [get_ports {rst_n core_ok en}]

# hold is a static test input, tied low in use. It clears the divider at once and only steers
# chop, so no path from it is timed.
set_false_path -from [get_ports hold]

# code is asynchronous to clk and changes seldom. Its paths to sel and step are combinational,
# and the flip-flops that take it (the copy and the stretch of the step window) see it at any
# point of the period, so none of its paths is timed.
set_false_path -from [get_ports {code[*]}]

# chop, fast, step and sel drive transmission gates in the clamp, the filter and the ladder,
# which sample nothing. We still give chop, fast and step half a period from their clk edge, so
# that each of their edges stays tied to the edge that made it. For chop this bounds how far
# each chopper phase lags its clk edge. sel follows code alone and has no timed path.
set_output_delay [expr {0.5 * $period}] -clock clk [get_ports {chop fast step}]

# While hold is high chop is clk itself, for the benches that hold clk static, and clk's falling
# edge then passes to chop. Nothing launches on that edge in use, so its path is not timed.
set_false_path -fall_from [get_clocks clk] -to [get_ports chop]

# switch gates, local inverters and their wires
set_load 0.02 [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]

# 5 % derate on every cell and net delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05
