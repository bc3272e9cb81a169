export DESIGN_NAME = dac_decoder
export DESIGN_NICKNAME = dac_decoder
export PLATFORM = sky130hd

# the gate netlist of synth/dac_decoder.tcl, not synthesised again (design review R15); FLOW_NETLIST,
# FLOW_SDC and FLOW_DIR come from flow/run.sh
export SYNTH_NETLIST_FILES = $(FLOW_NETLIST)
export SDC_FILE = $(FLOW_SDC)
export POST_SYNTH_TCL = $(FLOW_DIR)/dont_touch.tcl
export PRE_PDN_TCL = $(FLOW_DIR)/lift.tcl
export POST_PDN_TCL = $(FLOW_DIR)/keep.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/cts_pre.tcl
export POST_CTS_TCL = $(FLOW_DIR)/cts_post.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export POST_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/grt_post.tcl

kit_lib = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(kit_lib)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(kit_lib)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# 473 um2 of cells in a 49 x 49 um core; the die fits two met4 and two met5 straps
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.45
export HOLD_SLACK_MARGIN = 0.1

export OR_SEED = 1
