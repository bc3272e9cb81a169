# with SKIP_CTS_REPAIR_TIMING the stock repair runs here, once the gate cells are kept again
source $::env(FLOW_DIR)/keep.tcl
repair_timing_helper
detailed_placement
check_placement -verbose
