# POMIR sequencer repair after the clock tree

# Count port delays from the built tree
set ::clock_tree_built 1
source $::env(POMIR_SDC_FILE)

# Repair and legalise
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
