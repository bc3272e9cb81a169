source layout/procs.tcl

# lengths in um, origin at the centre of the source M1; the drain stub crosses the array's channel
# of 16 group tracks above the cascode
set track_y0 10.4
set track_step 0.5
set track_w 0.28
set stub_top [expr {$track_y0 + 15 * $track_step + $track_w + 0.12}]

# the unit: the gate contacts face away from node N
device dac_unit_source 12 6 {topc 0}
device dac_unit_cascode 2 3 {botc 0}
load dac_unit -silent
place dac_unit_source source 0 0
place dac_unit_cascode cascode -1.5 7.9
rect metal1 -3.26 6.1 -3.03 6.8
label N c metal1
# source jog clears the gate contact by 0.16
rect metal1 3.14 -6.9 3.5 -5.2
# drain stub crosses the whole track channel
rect metal1 0.14 8.5 0.44 $stub_top

