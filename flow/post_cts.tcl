# Timing repair once the clock tree is built

# SDC_FILE is no longer set at this stage, so the constraints come in under
# our own name. With clock_tree_built set, they propagate the clock.
set ::clock_tree_built 1
source $::env(CORRELATOR_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
