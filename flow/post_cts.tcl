# ------------------------------------------------------------------------------
# post_cts.tcl    Timing repair against the built clock tree
# ------------------------------------------------------------------------------

# The port budgets in the SDC count from the tree's mean arrival, so the SDC is
# read again once the tree exists. SDC_FILE is cleared by this stage, hence the
# project's own variable.
set ::clock_tree_built 1
read_sdc $::env(VIRTRIM_SDC)

estimate_parasitics -placement
repair_timing_helper

detailed_placement
check_placement -verbose
