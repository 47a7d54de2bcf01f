# Timing repair against the built tree

# Read the constraints again once the tree is built, so that the port budgets count from the mean
# clock arrival at the registers, then repair and legalise. The flow's own repair after the tree
# is skipped (SKIP_CTS_REPAIR_TIMING) because it would work against budgets from the ideal clock.
set ::clock_tree_built 1
read_sdc $::env(MELCLK_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
