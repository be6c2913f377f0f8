# Setup and hold of the routed controller at both corners, with the flow's extracted parasitics
set results $::env(RESULTS_DIR)

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $results/6_final.odb
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef

set ::clock_tree_built 1
read_sdc $::env(ABBCAL_SDC)

check_setup -verbose
foreach corner {slow fast} {
  foreach delay {max min} {
    report_checks -path_delay $delay -scenes $corner -digits 4
  }
}
