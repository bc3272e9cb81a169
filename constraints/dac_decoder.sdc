# le as the latch clock, one update every 10 us (100 kS/s), high for its minimum of 5 ns; the
# unplaced gate netlist needed 3.19 ns at ss_n40C_1v28
create_clock -name le -period 10000 -waveform {0 5} [get_ports le]
set_propagated_clock [get_clocks le]

# pd closes the latches as it rises, as le does as it falls, so it is a second clock on its own
# port, low for the same minimum of 5 ns that a latch is open before PD rises. PD has no timing to
# LE, so the two clocks are asynchronous and each is checked against its own edges.
create_clock -name pd -period 10000 -waveform {5 10000} [get_ports pd]
set_propagated_clock [get_clocks pd]
set_clock_groups -asynchronous -group le -group pd

set dac_inputs [get_ports {d[*] range_i}]

# setup: the latches are open while LE = 1, so a change while LE is high passes through and the
# value present as LE falls is held; D and RANGE change at LE rising at the latest, one minimum LE
# pulse (5 ns) before LE falls, where the unplaced gate netlist needed 3.01 ns at ss_n40C_1v28 and
# 0.10 ns at ff_n40C_1v95 (OpenSTA, no wires, 0.2 ns input slews, 20 fF on every output)
set_input_delay -clock le -max 0.0 $dac_inputs
# hold: the earliest change is 1 ns after LE falls; the unplaced netlist needed 0.72 ns at
# ss_n40C_1v28, the delay of the enable gate in front of the latches
set_input_delay -clock le -clock_fall -min 1.0 -add_delay $dac_inputs

# the same window around PD rising: settled 5 ns before it (pd's fall), where the unplaced netlist
# needed 3.59 ns at ss_n40C_1v28, and held 1 ns after it, where it needed 0.14 ns
set_input_delay -clock pd -clock_fall -max 0.0 -add_delay $dac_inputs
set_input_delay -clock pd -min 1.0 -add_delay $dac_inputs

# pd is a clock only on its way to the latch gates; into each line's and2b/or2 pair it is a level
# that sends the group to dump, so its clock stops at the pair's inputs and no switch line carries it
set line_drivers [get_pins -of_objects [get_nets {sw[*] sw_n[*]}] -filter "direction == output"]
set_sense -type clock -stop_propagation \
    [get_pins -of_objects [get_cells -of_objects $line_drivers] -filter "direction == input"]

# the path from pd to the lines has no latch to check. It only has to settle well inside the bias's
# power-down sequence, which takes microseconds, so it gets a loose bound rather than none.
set_max_delay 100 -from [get_ports pd] -to [get_ports {sw[*] sw_n[*]}]

set_input_transition 0.2 [all_inputs]
# one switch gate of dac_switch and its track on each output, 20 fF assumed
set_load 0.020 [all_outputs]
