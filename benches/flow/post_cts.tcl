# After clock tree synthesis (POST_CTS_TCL of benches/flow/config.mk, with SKIP_CTS_REPAIR_TIMING = 1):
# the SDC again with the tree built, so that port delays count from the tree's mean arrival at the
# registers (at_mean_arrival gives -reference_pin now), then the flow's own timing repair and
# legalisation. The flow has unset SDC_FILE by now: the path comes as TOKBIQ_SDC.
set ::clock_tree_built 1
source $::env(TOKBIQ_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
