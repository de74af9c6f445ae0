# After clock tree synthesis (ORFS POST_CTS_TCL, with SKIP_CTS_REPAIR_TIMING = 1): the SDC again
# with the tree built, so that its clocks are propagated, then the flow's own timing repair and
# legalisation, as the stock cts step would have run them. The SDC's path comes in RX_SDC
# (flow/config.mk): SDC_FILE is unset by this step.
set ::clock_tree_built 1
source $::env(RX_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
