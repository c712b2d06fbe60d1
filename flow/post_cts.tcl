# Port budgets from the built tree, then the repair that CTS skipped
set ::clock_tree_built 1
read_sdc $::env(FLEST_SDC)
set_propagated_clock [all_clocks]

# The SDC's loads reach the nets' reduced models only once parasitics are estimated again.
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose
