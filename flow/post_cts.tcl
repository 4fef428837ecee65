# Timing repair on the built tree
# The stock step repairs against the SDC that placement wrote out. SKIP_CTS_REPAIR_TIMING leaves the
# repair to this hook instead, which reads the project's SDC again now that the tree is built.
set ::clock_tree_built 1
read_sdc $::env(EADC_CTRL_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose
