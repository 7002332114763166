# Kauri timing reports
# Run through the flow's `make run` with KAURI_STAGE set: floorplan (ideal clocks) or final (routed, propagated
# clocks, extracted parasitics). Writes kauri_STAGE_*.rpt into the flow's report folder.
source $::env(SCRIPTS_DIR)/load.tcl

set stage $::env(KAURI_STAGE)
set prefix [file join $::env(REPORTS_DIR) kauri_${stage}]

# Load the stage's database and constraints
if { $stage == "floorplan" } {
  load_design 2_floorplan.odb 2_floorplan.sdc
} elseif { $stage == "final" } {
  load_design 6_final.odb 6_final.sdc
  read_spef $::env(RESULTS_DIR)/6_final.spef
} else {
  error "unknown stage $stage"
}

# Propagate the clocks, so that path reports give each clock's source latency on a line of its own
set_propagated_clock [all_clocks]

# Write the clocks and the constraints as loaded
report_clock_properties > ${prefix}_clocks.rpt
write_sdc -no_timestamp ${prefix}_constraints.sdc

# Report the 1 GHz to 500 MHz crossing at each corner
set handle [open ${prefix}_crossing.rpt w]
close $handle
foreach corner $::env(CORNERS) {
  puts "kauri: crossing at corner $corner"
  report_checks -path_delay max -from [get_clocks clk1g] -to [get_clocks clk500] -corner $corner \
    -format full_clock_expanded -digits 2 >> ${prefix}_crossing.rpt
}

# Report the worst setup and hold path of each path group at each corner
if { $stage == "final" } {
  foreach corner $::env(CORNERS) {
    foreach {delay name} {max setup min hold} {
      puts "kauri: $name at corner $corner"
      report_checks -path_delay $delay -corner $corner -format full_clock -digits 2 \
        > ${prefix}_${name}_${corner}.rpt
    }
  }
}
