# dac_decoder: proposed timing constraints (LE is the latch clock).
#
# Proposed pin timing, with margin over an estimate from the unplaced gate netlist
# (OpenSTA, no wires, 0.2 ns input slews, 20 fF on every output), a routed flow to confirm:
#   D7..D0, RANGE valid at least 5 ns before LE falls  (estimate: 3.72 ns at ss_n40C_1v28,
#                                                        0.26 ns at ff_100C_1v95)
#   D7..D0, RANGE held at least 1 ns after LE falls     (estimate: <= 0 ns at every corner,
#                                                        worst -0.014 ns at ff_n40C_1v95)
#   LE high at least 5 ns                               (estimate: 1.87 ns at ss_n40C_1v28)
# The latches are open while LE = 1: a D change while LE is high passes through; only the
# value present at LE falling is held. Updates come at 100 kS/s (period 10 us).

create_clock -name le -period 10000 -waveform {0 5} [get_ports le]
set_propagated_clock [get_clocks le]

set dac_inputs [get_ports {d[*] range_i}]

# Latest change of D and RANGE: at LE rising, so 5 ns (one minimum LE pulse) before LE falls.
set_input_delay -clock le -max 0.0 $dac_inputs
# Earliest change after the update: 1 ns after LE falls.
set_input_delay -clock le -clock_fall -min 1.0 -add_delay $dac_inputs

set_input_transition 0.2 [all_inputs]
# Each output drives one switch gate of dac_switch and its track: 20 fF assumed.
set_load 0.020 [all_outputs]
