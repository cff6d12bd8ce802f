# =====================================================================================================================
# post_cts.tcl: timing repair after the clock tree is built
# =====================================================================================================================
# The flow's own repair after CTS is skipped (SKIP_CTS_REPAIR_TIMING); the SDC is read again with the tree built, so
# the clock is propagated while setup and hold are repaired at both corners.

set ::clock_tree_built 1
source $::env(ELMVA_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
