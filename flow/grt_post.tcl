# the stock write_ref_sdc.tcl redefines a lone clock by its period alone, which would time an LE
# high for half the period (5 us) rather than 5 ns. It skips a design with two clocks (le and pd),
# but the SDC is read again so that the routed stages keep both waveforms whatever it does.
read_sdc $::env(FLOW_SDC)
report_clock_properties
