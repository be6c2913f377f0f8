# Repair after the tree is built. ORFS unsets SDC_FILE by this step, so run_flow.sh passes ABBCAL_SDC.
set ::clock_tree_built 1
read_sdc $::env(ABBCAL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
