# SDC_FILE is unset by this stage, so the SDC comes under its own name.
set ::clock_tree_built 1
source $::env(VIRMA_SDC)
repair_timing_helper
detailed_placement
