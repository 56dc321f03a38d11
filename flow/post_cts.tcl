# akaveil post-CTS repair

# Reload the constraints against the built tree
set ::clock_tree_built 1
source $::env(AKAVEIL_SDC)

# Repair both corners and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
