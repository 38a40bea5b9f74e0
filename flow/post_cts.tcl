# ==============================================================================
# post_cts.tcl : timing repair once the clock tree is built
# ==============================================================================

# The SDC is read again with the tree in place, so that its clocks are
# propagated before setup and hold are repaired at both corners.
set ::clock_tree_built 1
source $::env(LOGIC_SDC_FILE)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
