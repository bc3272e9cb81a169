# le as the latch clock, one update every 10 us (100 kS/s), high for its minimum of 5 ns; the
# unplaced gate netlist needed 1.87 ns at ss_n40C_1v28
create_clock -name le -period 10000 -waveform {0 5} [get_ports le]
set_propagated_clock [get_clocks le]

set dac_inputs [get_ports {d[*] range_i}]

# setup: the latches are open while LE = 1, so a change while LE is high passes through and the
# value present as LE falls is held; D and RANGE change at LE rising at the latest, one minimum LE
# pulse (5 ns) before LE falls, where the unplaced gate netlist needed 3.72 ns at ss_n40C_1v28 and
# 0.26 ns at ff_100C_1v95 (OpenSTA, no wires, 0.2 ns input slews, 20 fF on every output)
set_input_delay -clock le -max 0.0 $dac_inputs
# hold: the earliest change is 1 ns after LE falls; the unplaced netlist needed none at any corner
# (worst -0.014 ns at ff_n40C_1v95)
set_input_delay -clock le -clock_fall -min 1.0 -add_delay $dac_inputs

set_input_transition 0.2 [all_inputs]
# one switch gate of dac_switch and its track on each output, 20 fF assumed
set_load 0.020 [all_outputs]
