# Constraints of oshtap_ctrl
current_design oshtap_ctrl

set period 2000.0

# chopper clock, 500 kHz rail to rail
create_clock -name clk -period $period [get_ports clk]
# Jitter of the clock source is a matter for setup only: a hold check compares one edge with itself.
set_clock_uncertainty -setup 1.0 [get_clocks clk]

# Both inputs of the reset are asynchronous to clk. They clear the synchroniser at once, and its
# two flip-flops retime the release, so no path from them is timed.
set_false_path -from [get_ports {rst_n core_ok}]

# code is set before the reference is used and then held, and its path to sel is combinational
# only, so it is not timed either.
set_false_path -from [get_ports {code[*]}]

# fast and sel drive transmission gates in the filter and the ladder, which sample nothing. We
# still give fast half a period from its clk edge, so that each edge of the quick start stays
# tied to the edge that made it. sel follows code alone and has no timed path.
set_output_delay [expr {0.5 * $period}] -clock clk [get_ports fast]

# switch gates, local inverters and their wires
set_load 0.02 [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]

# 5 % derate on every cell and net delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05
