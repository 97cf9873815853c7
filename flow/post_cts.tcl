# the stock repair after the tree runs before the clock is propagated, so it
# is skipped and done here against the built tree
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
