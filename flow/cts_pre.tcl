source $::env(FLOW_DIR)/lift.tcl

# the clock tree builder takes every pin on a clock's own net as a sink, and pd's net also feeds
# the 38 gate pins of the switch pairs: pd gets no tree, only the latch enable's net below it does
set_cts_config -skip_nets pd
