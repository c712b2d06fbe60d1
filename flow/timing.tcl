# Worst slacks of the final database at one corner
foreach name {FLEST_LIB FLEST_RULES FLEST_ODB FLEST_SDC FLEST_SPEF} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } { error "$name is not set" }
}

read_liberty $::env(FLEST_LIB)
read_db $::env(FLEST_ODB)

# parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLEST_RULES)
write_spef $::env(FLEST_SPEF)
read_spef $::env(FLEST_SPEF)

# constraints
set ::clock_tree_built 1
read_sdc $::env(FLEST_SDC)
set_propagated_clock [all_clocks]
sta::set_analysis_type_cmd on_chip_variation
sta::set_recovery_removal_checks_enabled 1

# The SDC's set_load reaches the nets' reduced models only once the SPEF is read again.
read_spef $::env(FLEST_SPEF)

if { ![check_setup -verbose] } { error "the constraints leave paths unchecked" }

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout} -digits 3

set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
foreach slack [list $setup $hold] {
  if { abs($slack) > 1e10 } { error "no constrained path" }
}
puts [format "slack %.4f %.4f" [sta::time_sta_ui $setup] [sta::time_sta_ui $hold]]
