# POST_CTS_TCL of the sequencer's flow (flow/config.mk): timing repair on the built clock tree.
# The SDC is read again with ::clock_tree_built set, so that the clock is propagated, then
# setup and hold are repaired at both corners (CORNERS) and the cells legalised again.
set ::clock_tree_built 1
source $::env(THULE_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
