# ==============================================================================
# post_cts.tcl  Timing repair on the built clock tree
# ==============================================================================
# Constraints on the built tree
set ::clock_tree_built 1
source $::env(CAL_SAR_SDC)

# Setup and hold repair
estimate_parasitics -placement
repair_timing_helper

# Legalise the repair buffers
set_placement_padding -global \
    -left  $::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT) \
    -right $::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT)
detailed_placement
check_placement -verbose
