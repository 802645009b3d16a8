# Timing repair on the built tree

# The SDC is read again so that the port budgets move onto the built tree.
# Parasitics are then estimated again, because loads set after them are
# timed wrongly.
set ::clock_tree_built 1
read_sdc $::env(PEAK_SEARCH_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
