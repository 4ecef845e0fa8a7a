# ==============================================================================
# post_cts.tcl    timing repair over the built clock tree
# ==============================================================================
# The port budgets count from the tree's mean arrival, so the SDC is read
# again before repair.
set ::clock_tree_built 1
read_sdc $::env(LRX_SDC)
estimate_parasitics -placement

# Setup repair is bounded because paths that no sizing can close would
# otherwise hold the run for many minutes. Hold is repaired on its own, so
# that a remaining setup miss does not stop it.
repair_timing_helper -setup -max_iterations 100
repair_timing_helper -hold -allow_setup_violations

detailed_placement
check_placement -verbose
