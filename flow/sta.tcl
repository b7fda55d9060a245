# POMIR sequencer timing at one corner

# Load the routed design
foreach liberty $::env(POMIR_LIBERTY) {
    read_liberty $liberty
}
read_db $::env(POMIR_ODB)
read_spef $::env(POMIR_SPEF)

# Constrain it as after the tree
# The SDC sets output loads, which are timed wrongly until the SPEF is read again.
set ::clock_tree_built 1
source $::env(POMIR_SDC_FILE)
read_spef $::env(POMIR_SPEF)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Report the worst paths
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
