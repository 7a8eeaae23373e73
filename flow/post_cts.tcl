# ==============================================================================
# post_cts.tcl    Timing repair on the built clock tree
# ==============================================================================

# The SDC is read again once the tree exists, so that it sees the clocks as
# propagated. SDC_FILE is erased by this stage, hence ORODIC_SDC.
set ::clock_tree_built 1
source $::env(ORODIC_SDC)
estimate_parasitics -placement

repair_timing_helper

source [file join [file dirname [info script]] padding.tcl]
detailed_placement
check_placement -verbose
