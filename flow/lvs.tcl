# the kit's cells under the netlist's, so that both sides hold transistors
set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
set layout [readnet spice $::env(FLOW_SPICE)]
set netlist [readnet spice $kit]
readnet verilog $::env(FLOW_VERILOG) $netlist
lvs "$layout dac_decoder" "$netlist dac_decoder" \
    $::env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl $::env(FLOW_REPORT) -json
