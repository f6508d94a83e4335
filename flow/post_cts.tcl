# ==== post_cts.tcl ================================================================================
# timing repair against the built clock tree
# ==================================================================================================

# SDC_FILE is unset by this step, so the flow passes the path as SADC_SDC
set ::clock_tree_built 1
read_sdc $::env(SADC_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
