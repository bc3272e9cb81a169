source layout/procs.tcl

# lengths in um, one inverter a column at x: the nmos centred on y = 0 and the pmos on y = pmos_y,
# gate contacts facing each other, source strips at x - 0.245 and drains at x + 0.245
set lines 19
set pitch 1.6
set pmos_w 2.52
set pmos_y [expr {0.83 + $pmos_w / 2}]
set south -1.8
set vss_y0 -1.3
set vss_y1 -0.8
set vdg_y0 [expr {$pmos_y + $pmos_w / 2 + 0.63}]
set vdg_y1 [expr {$vdg_y0 + 0.5}]
set north [expr {$vdg_y1 + 0.5}]
set input_x -0.75

device dac_dumpdrive_n 0.42 0.2 {botc 0}
device dac_dumpdrive_p $pmos_w 0.2 {topc 0} pfet
load dac_dumpdrive -silent

for {set k 0} {$k < $lines} {incr k} {
    set x [expr {1.2 + $k * $pitch}]
    place dac_dumpdrive_n xn$k $x 0
    place dac_dumpdrive_p xp$k $x $pmos_y

    # sources onto the rails
    rect metal1 [expr {$x - 0.36}] $vss_y1 [expr {$x - 0.13}] 0.0
    rect metal1 [expr {$x - 0.36}] [expr {$pmos_y + $pmos_w / 2 + 0.08}] [expr {$x - 0.13}] $vdg_y0

    # gate: both contacts joined, then west to the input line
    rect poly [expr {$x - 0.165}] 0.4 [expr {$x + 0.165}] [expr {$pmos_y - $pmos_w / 2 - 0.18}]
    rect metal1 [expr {$x + $input_x - 0.13}] 0.215 [expr {$x + 0.145}] [expr {$pmos_y - $pmos_w / 2 - 0.025}]
    strip_via [expr {$x + $input_x}] 0.485
    rect metal2 [expr {$x + $input_x - 0.13}] $south [expr {$x + $input_x + 0.13}] 0.485
    box values [expr {$x + $input_x - 0.13}]um ${south}um [expr {$x + $input_x + 0.13}]um [expr {$south + 0.3}]um
    label SW$k c metal2

    # drains joined on metal 2, which runs on to the north edge
    strip_via [expr {$x + 0.245}] -0.155
    strip_via [expr {$x + 0.245}] $pmos_y
    rect metal2 [expr {$x + 0.115}] -0.155 [expr {$x + 0.375}] $north
    box values [expr {$x + 0.115}]um [expr {$north - 0.3}]um [expr {$x + 0.375}]um ${north}um
    label DG$k c metal2
}

# rails, the substrate tap and the well
set west 0.0
set east [expr {1.2 + ($lines - 1) * $pitch + 0.8}]
tap $west $vss_y0 $east $vss_y1
tap [expr {$west + 0.2}] $vdg_y0 [expr {$east - 0.2}] $vdg_y1 nsd nsc
rect nwell $west [expr {$pmos_y - $pmos_w / 2 - 0.32}] $east [expr {$vdg_y1 + 0.25}]
box values ${west}um ${vss_y0}um [expr {$west + 0.8}]um ${vss_y1}um
label VSS c metal1
box values [expr {$west + 0.2}]um ${vdg_y0}um [expr {$west + 1.0}]um ${vdg_y1}um
label VDG c metal1

file mkdir build/layout
gds write build/layout/dac_dumpdrive.gds
quit -noprompt
