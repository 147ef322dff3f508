# The stock repair after the tree is skipped. The SDC is read again here so that
# the clock is propagated through the built tree before setup and hold are repaired.
set ::clock_tree_built 1
read_sdc $::env(CAL_SDC_FILE)

repair_timing_helper
detailed_placement
check_placement -verbose
