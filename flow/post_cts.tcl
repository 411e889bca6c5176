# ------------------------------------------------------------------------------
# post_cts.tcl  timing repair on the built clock tree
# ------------------------------------------------------------------------------

# The SDC is read again so that its port budgets count from the built tree,
# and the parasitics are estimated again after its loads.
set ::clock_tree_built 1
source $::env(KERBSTEP_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
