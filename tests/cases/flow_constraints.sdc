###############################################################################
# Created by write_sdc
###############################################################################
current_design rx_logic
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk1g -period 1000.0000 [get_ports {clk1g_i}]
create_generated_clock -name clk500 -source [get_ports {clk1g_i}] -edges {2 4 6} [get_ports {clk500_i}]
set_clock_latency -source -early 7.3100 [get_clocks {clk500}]
set_clock_latency -source -late 16.6200 [get_clocks {clk500}]
set_propagated_clock [get_clocks {clk1g}]
set_propagated_clock [get_clocks {clk500}]
###############################################################################
# Environment
###############################################################################
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
