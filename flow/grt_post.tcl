# the stock write_ref_sdc.tcl redefines le by its period alone, so the routed stages
# would time an LE high for half the period (5 us) rather than 5 ns: read the SDC again
read_sdc $::env(FLOW_SDC)
report_clock_properties le
