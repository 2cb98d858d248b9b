# timing repair after clock tree synthesis

# read the constraints again, now with propagated clocks
set ::clock_tree_built 1
source $::env(LOGIC_SDC_FILE)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
