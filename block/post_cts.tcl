# SDC_FILE is unset by this step, so the flow passes the path as BLOCK_SDC.
set ::clock_tree_built 1
read_sdc $::env(BLOCK_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
