source layout/dac_unit.tcl

set pitch_x 7.2
set pitch_y 25.7

# drain of each unit-equivalent, rows from the bottom
# the eight on IREF sit one in each column and two in each row, point-symmetric with no x y moment,
# so that they share the 24's centroid and second moments; IREF sites are named from xm_00 in
# reading order, then the RX sites
set drains {
    {RX   IREF RX   RX   RX   IREF RX   RX  }
    {RX   RX   RX   IREF RX   RX   RX   IREF}
    {IREF RX   RX   RX   IREF RX   RX   RX  }
    {RX   RX   IREF RX   RX   RX   IREF RX  }
}
set rows [llength $drains]
set cols [llength [lindex $drains 0]]
set names [dict create]
set k 0
foreach net {IREF RX} {
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            if {[lindex $drains $r $c] eq $net} { dict set names [list $r $c] [format xm_%02d $k]; incr k }
        }
    }
}

# switches and join
device dac_mirror_switch 1 0.2 {topc 0}
load dac_mirror_join -silent
box values 0 0 0 0
sky130::sky130_fd_pr__res_generic_m1_draw [dict merge [sky130::sky130_fd_pr__res_generic_m1_defaults] {w 0.5 l 0.5}]

load dac_mirror -silent
set left -3.29
set right [expr {($cols + 1) * $pitch_x + 3.5}]
set ring_left [expr {$left - 6.7}]
set ring_right [expr {$right + 1.0}]
set bottom -15.0
set top [expr {($rows + 2) * $pitch_y - 6.2}]
set unit_right [expr {$cols * $pitch_x + 1.0}]

# outward from the array on the left: VBN and VBC straps, the IREF and RX risers
set vbn_x [expr {$left - 1.6}]
set vbc_x [expr {$left - 3.1}]
set riser [dict create IREF [expr {$left - 4.8}] RX [expr {$left - 5.5}]]
set track [dict create IREF 0 RX 2]

for {set row 0} {$row < $rows + 2} {incr row} {
    set y [expr {$row * $pitch_y}]
    tap [expr {$ring_left - 1.0}] [expr {$y - 7.2}] [expr {$ring_right + 1.0}] [expr {$y - 6.7}]
    set r [expr {$row - 1}]
    set unit_row [expr {$r >= 0 && $r < $rows}]
    if {$unit_row} {
        rect metal2 $vbn_x [expr {$y - 6.5}] $unit_right [expr {$y - 5.8}]
        via via2 [expr {$vbn_x + 0.15}] [expr {$y - 6.4}] [expr {$vbn_x + 0.85}] [expr {$y - 5.9}]
        rect metal2 $vbc_x [expr {$y + 8.7}] $unit_right [expr {$y + 9.4}]
        via via2 [expr {$vbc_x + 0.15}] [expr {$y + 8.8}] [expr {$vbc_x + 0.85}] [expr {$y + 9.3}]
        foreach net {IREF RX} {
            set ty [expr {$y + $track_y0 + [dict get $track $net] * $track_step}]
            set tc [expr {$ty + $track_w / 2}]
            set x0 [dict get $riser $net]
            rect metal2 $x0 $ty $unit_right [expr {$ty + $track_w}]
            via via2 [expr {$x0 + 0.06}] [expr {$tc - 0.14}] [expr {$x0 + 0.34}] [expr {$tc + 0.14}]
        }
    }
    for {set col 0} {$col < $cols + 2} {incr col} {
        set x [expr {$col * $pitch_x}]
        set c [expr {$col - 1}]
        if {$unit_row && $c >= 0 && $c < $cols} {
            place dac_unit [dict get $names [list $r $c]] $x $y
            # gates to VBN and VBC, drain to its net's track
            via via1 [expr {$x - 0.13}] [expr {$y - 6.25}] [expr {$x + 0.13}] [expr {$y - 5.99}]
            via via1 [expr {$x - 1.63}] [expr {$y + 8.89}] [expr {$x - 1.37}] [expr {$y + 9.15}]
            set net [lindex $drains $r $c]
            set tc [expr {$y + $track_y0 + [dict get $track $net] * $track_step + $track_w / 2}]
            via via1 [expr {$x + 0.16}] [expr {$tc - 0.13}] [expr {$x + 0.42}] [expr {$tc + 0.13}]
        } else {
            place dac_unit [format xd_%02d_%02d $row $col] $x $y
            # dummy: both gates and the drain on VSS
            rect metal1 [expr {$x - 0.3}] [expr {$y - 6.8}] [expr {$x + 0.3}] [expr {$y - 6.1}]
            rect metal1 [expr {$x - 0.1}] [expr {$y + 8.905}] [expr {$x + 0.2}] [expr {$y + 9.135}]
            rect metal1 [expr {$x + 0.14}] [expr {$y + $stub_top - 0.2}] [expr {$x + 0.44}] [expr {$y + $pitch_y - 6.8}]
        }
    }
}

# straps and risers
set last [expr {$rows * $pitch_y}]
rect metal3 $vbn_x $bottom [expr {$vbn_x + 1.0}] [expr {$last - 5.8}]
rect metal3 $vbc_x $bottom [expr {$vbc_x + 1.0}] [expr {$last + 9.4}]
set iref_x [dict get $riser IREF]
set rx_x [dict get $riser RX]
rect metal3 $iref_x $bottom [expr {$iref_x + 0.4}] [expr {$last + $track_y0 + $track_w}]
rect metal3 $rx_x -8.1 [expr {$rx_x + 0.4}] [expr {$last + $track_y0 + 2 * $track_step + $track_w}]

# below the array: RJ, XSR and XSV, joined by an RX line and an IREF line
set rx_y -8.1
set iref_y -8.8
rect metal2 $rx_x $rx_y 5.885 [expr {$rx_y + 0.3}]
via via2 [expr {$rx_x + 0.06}] [expr {$rx_y + 0.01}] [expr {$rx_x + 0.34}] [expr {$rx_y + 0.29}]
rect metal2 $iref_x $iref_y 1.885 [expr {$iref_y + 0.3}]
via via2 [expr {$iref_x + 0.06}] [expr {$iref_y + 0.01}] [expr {$iref_x + 0.34}] [expr {$iref_y + 0.29}]

# RJ: IREF at its top end, VBN at its bottom end
place dac_mirror_join xrj -2.0 -10.6
rect metal1 -2.25 -10.3 -1.75 [expr {$iref_y + 0.28}]
via via1 -2.13 [expr {$iref_y + 0.02}] -1.87 [expr {$iref_y + 0.28}]
rect metal1 -2.25 -12.6 -1.75 -10.9
via via1 -2.13 -12.58 -1.87 -12.32
rect metal2 [expr {$vbn_x + 0.1}] -12.63 -1.87 -12.27
via via2 [expr {$vbn_x + 0.36}] -12.59 [expr {$vbn_x + 0.64}] -12.31

# XSR and XSV, gate contacts below, each gate on its own port riser
foreach name {xsr xsv} x {2.0 6.0} {
    place dac_mirror_switch $name $x -10.3
    rect metal1 [expr {$x - 0.145}] -12.3 [expr {$x + 0.145}] -10.805
    via via1 [expr {$x - 0.13}] -12.3 [expr {$x + 0.13}] -12.04
    rect metal2 [expr {$x - 0.2}] -13.0 [expr {$x + 0.2}] -11.99
    via via2 [expr {$x - 0.14}] -12.95 [expr {$x + 0.14}] -12.67
    rect metal3 [expr {$x - 0.19}] $bottom [expr {$x + 0.19}] -12.645
}
# XSR: IREF on the left diffusion, RX on the right
rect metal1 1.64 -9.7 1.87 [expr {$iref_y + 0.28}]
via via1 1.625 [expr {$iref_y + 0.02}] 1.885 [expr {$iref_y + 0.28}]
rect metal1 2.13 -9.7 2.36 [expr {$rx_y + 0.28}]
via via1 2.115 [expr {$rx_y + 0.02}] 2.375 [expr {$rx_y + 0.28}]
# XSV: RX on the left diffusion, VDD on the right
rect metal1 5.64 -9.7 5.87 [expr {$rx_y + 0.28}]
via via1 5.625 [expr {$rx_y + 0.02}] 5.885 [expr {$rx_y + 0.28}]
rect metal1 6.13 -9.7 6.36 -9.24
via via1 6.115 -9.5 6.375 -9.24
rect metal2 6.115 -9.55 7.69 -9.19
via via2 7.36 -9.51 7.64 -9.23
rect metal3 7.31 $bottom 7.69 -9.205

# substrate tap ring on VSS
tap [expr {$ring_left - 1.0}] $bottom [expr {$ring_right + 1.0}] [expr {$bottom + 1.0}]
tap [expr {$ring_left - 1.0}] [expr {$top - 1.0}] [expr {$ring_right + 1.0}] $top
tap [expr {$ring_left - 1.0}] $bottom $ring_left $top
tap $ring_right $bottom [expr {$ring_right + 1.0}] $top

# ports at the bottom edge
foreach net {VBN VBC IREF RNG_N RNG VDD} x0 [list $vbn_x $vbc_x $iref_x 1.81 5.81 7.31] \
        x1 [list [expr {$vbn_x + 1.0}] [expr {$vbc_x + 1.0}] [expr {$iref_x + 0.4}] 2.19 6.19 7.69] {
    box values ${x0}um ${bottom}um ${x1}um [expr {$bottom + 0.4}]um
    label $net c metal3
}
box values [expr {$ring_left - 1.0}]um ${bottom}um ${ring_left}um [expr {$bottom + 1.0}]um
label VSS c metal1

file mkdir build/layout
gds write build/layout/dac_mirror.gds
quit -noprompt
