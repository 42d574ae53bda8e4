# After clock tree synthesis (flow/config.mk: POST_CTS_TCL, with the flow's
# own repair skipped, SKIP_CTS_REPAIR_TIMING = 1). The port budgets of
# flow/korva_seq.sdc count from the registers' mean clock arrival, which
# exists only once the tree is built: read the constraints again with the
# tree, then repair setup and hold and legalise, as the flow would have.
set ::clock_tree_built 1
read_sdc $::env(KORVA_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
