# Kauri logic constraints
# ASAP7's Liberty counts time in ps and capacitance in fF, and so does this file.

# Read the lane's clock figures
source [file join $::env(KAURI_FLOW_DIR) clock_figures.tcl]

# Take clk1g from the lane's third divider
create_clock -name clk1g -period 1000 [get_ports clk1g_i]

# Derive clk500 from clk1g's falling edge
# The lane's fourth divider toggles on clk1g's complement, so clk500 rises one divider delay after clk1g falls and
# rx_deser2's crossing has half a clk1g period plus that delay. The latencies bound the delay over the corners.
create_generated_clock -name clk500 -source [get_ports clk1g_i] -edges {2 4 6} [get_ports clk500_i]
set_clock_latency -source -early $divider_delay_early_ps [get_clocks clk500]
set_clock_latency -source -late $divider_delay_late_ps [get_clocks clk500]

# Derate for on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Time d16 from the trees
# The trees' last level launches on clk1g rising, and rx_deser2 captures on clk1g falling.
set d16_ports [get_ports {d16_i[*]}]
set_input_delay -clock clk1g -max $tree_clock_to_d16_max_ps $d16_ports
set_input_delay -clock clk1g -min $tree_clock_to_d16_min_ps $d16_ports

# Leave 30 % of clk500's period outside
# The register bus and the registered codes, word and status count from clk500 at its port.
set outside 600
set bus_inputs [get_ports {psel_i penable_i pwrite_i paddr_i[*] pwdata_i[*]}]
set_input_delay -clock clk500 -max $outside $bus_inputs
set_input_delay -clock clk500 -min 0 $bus_inputs
set_output_delay -clock clk500 -max $outside [all_outputs]
set_output_delay -clock clk500 -min 0 [all_outputs]

# Bound the asynchronous reset
# rst_ni reaches only the two synchronisers, which release it on their own clocks. Its assertion reaches both
# within half a clk1g period, and its removal needs no hold check.
set_max_delay -ignore_clock_latency -from [get_ports rst_ni] 500
set_false_path -hold -from [get_ports rst_ni]

# Set drive and load
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R [all_inputs -no_clocks]
set_load 2 [all_outputs]
