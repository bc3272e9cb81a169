source tcl/placement.tcl
source layout/dac_unit.tcl

set n 16
set pitch_x 7.2
set pitch_y 25.7
set riser_step 0.7
set riser_w 0.4

load dac_array -silent
set sites [expr {$n + 2}]
set left -3.29
set right [expr {($sites - 1) * $pitch_x + 3.5}]
# outward from the array on each side: VBN and VBC straps, a VSS shield, 20 risers, the tap ring
set vbn_straps [list [expr {$left - 1.6}] [expr {$right + 0.6}]]
set vbc_straps [list [expr {$left - 3.1}] [expr {$right + 2.1}]]
set shields [list [expr {$left - 3.9}] [expr {$right + 3.5}]]
set riser_left [expr {$left - 4.4}]
set riser_right [expr {$right + 4.4}]
set ring_left [expr {$left - 18.6}]
set ring_right [expr {$right + 18.6}]
set bottom -8.5
set top [expr {$sites * $pitch_y - 6.2}]
set highest [expr {$n * $pitch_y + $track_y0 + 15 * $track_step + $track_w}]

set nets [lrange [placement::ports $n] 0 19]
set stacks {}
proc riser {side i} {
    global riser_left riser_right riser_step riser_w
    if {$side eq "left"} {
        set x1 [expr {$riser_left - $i * $riser_step}]
        return [list [expr {$x1 - $riser_w}] $x1]
    }
    set x0 [expr {$riser_right + $i * $riser_step}]
    return [list $x0 [expr {$x0 + $riser_w}]]
}

for {set row 0} {$row < $sites} {incr row} {
    set y [expr {$row * $pitch_y}]
    tap [expr {$ring_left - 1.0}] [expr {$y - 7.2}] [expr {$ring_right + 1.0}] [expr {$y - 6.7}]
    set r [expr {$row - 1}]
    set unit_row [expr {$r >= 0 && $r < $n}]
    if {$unit_row} {
        lassign $vbn_straps x0 x1
        rect metal2 $x0 [expr {$y - 6.5}] [expr {$x1 + 1.0}] [expr {$y - 5.8}]
        lassign $vbc_straps x0 x1
        rect metal2 $x0 [expr {$y + 8.7}] [expr {$x1 + 1.0}] [expr {$y + 9.4}]
        foreach x $vbn_straps { lappend stacks $x [expr {$y - 6.4}] }
        foreach x $vbc_straps { lappend stacks $x [expr {$y + 8.8}] }
        # VSS shields on both sides of the channel, the upper one over the next row's tap
        set y0 [expr {$y + $track_y0 - 0.7}]
        rect metal2 [expr {$ring_left - 1.0}] $y0 [expr {$ring_right + 1.0}] [expr {$y0 + 0.4}]
        set y0 [expr {$y + $pitch_y - 7.2}]
        rect metal2 [expr {$ring_left - 1.0}] $y0 [expr {$ring_right + 1.0}] [expr {$y0 + 0.4}]
        foreach x [list [expr {$ring_left - 0.5}] [expr {$ring_right + 0.5}]] {
            via via1 [expr {$x - 0.13}] [expr {$y + $track_y0 - 0.63}] [expr {$x + 0.13}] [expr {$y + $track_y0 - 0.37}]
        }
        foreach x $shields {
            foreach yc [list [expr {$y + $track_y0 - 0.5}] [expr {$y0 + 0.2}]] {
                via via2 [expr {$x + 0.06}] [expr {$yc - 0.14}] [expr {$x + 0.34}] [expr {$yc + 0.14}]
            }
        }
        for {set col 0} {$col <= $sites} {incr col} {
            set x [expr {$col * $pitch_x - 3.6}]
            via via1 [expr {$x - 0.13}] [expr {$y0 + 0.07}] [expr {$x + 0.13}] [expr {$y0 + 0.33}]
        }
        # track g - 1 carries group g
        set groups [lindex [placement::latin $n] $r]
        for {set g 1} {$g <= $n} {incr g} {
            set ty [expr {$y + $track_y0 + ($g - 1) * $track_step}]
            set tc [expr {$ty + $track_w / 2}]
            lassign [riser left 19] x0
            lassign [riser right 19] - x1
            rect metal2 $x0 $ty $x1 [expr {$ty + $track_w}]
            set net [placement::net $r [lsearch -exact $groups $g] $n]
            set i [lsearch -exact $nets $net]
            foreach side {left right} {
                lassign [riser $side $i] x0 x1
                set xc [expr {($x0 + $x1) / 2}]
                via via2 [expr {$xc - 0.14}] [expr {$tc - 0.14}] [expr {$xc + 0.14}] [expr {$tc + 0.14}]
            }
        }
    }
    for {set col 0} {$col < $sites} {incr col} {
        set x [expr {$col * $pitch_x}]
        set c [expr {$col - 1}]
        if {$unit_row && $c >= 0 && $c < $n} {
            set name [format xu_%02d_%02d $r $c]
            place dac_unit $name $x $y
            # gates to VBN and VBC, drain to its group's track
            via via1 [expr {$x - 0.13}] [expr {$y - 6.25}] [expr {$x + 0.13}] [expr {$y - 5.99}]
            via via1 [expr {$x - 1.63}] [expr {$y + 8.89}] [expr {$x - 1.37}] [expr {$y + 9.15}]
            set g [lindex $groups $c]
            set tc [expr {$y + $track_y0 + ($g - 1) * $track_step + $track_w / 2}]
            via via1 [expr {$x + 0.16}] [expr {$tc - 0.13}] [expr {$x + 0.42}] [expr {$tc + 0.13}]
            rect metal1 [expr {$x - 3.26}] [expr {$y + 6.1}] [expr {$x - 3.03}] [expr {$y + 6.8}]
            label ${name}_n c metal1
        } else {
            place dac_unit [format xd_%02d_%02d $row $col] $x $y
            # dummy: both gates and the drain on VSS
            rect metal1 [expr {$x - 0.3}] [expr {$y - 6.8}] [expr {$x + 0.3}] [expr {$y - 6.1}]
            rect metal1 [expr {$x - 0.1}] [expr {$y + 8.905}] [expr {$x + 0.2}] [expr {$y + 9.135}]
            rect metal1 [expr {$x + 0.14}] [expr {$y + $stub_top - 0.2}] [expr {$x + 0.44}] [expr {$y + $pitch_y - 6.8}]
        }
    }
}

# VBN and VBC straps on metal 4 over a metal-3 VSS plate, to shield them from the group tracks below;
# on metal 3 the crossings gave 45 fF from VBN to the group nets, whose charge at a full-scale step
# decays with VBN's time constant of about 4 us
set plate_top [expr {$n * $pitch_y + $pitch_y - 6.8}]
foreach x $shields plate [list [list [lindex $shields 0] [expr {$left + 2.5}]] \
        [list [expr {$right - 2.5}] [expr {[lindex $shields 1] + 0.4}]]] {
    lassign $plate x0 x1
    rect metal3 $x0 [expr {$pitch_y + $track_y0 - 0.7}] $x1 $plate_top
}
foreach {x y} $stacks {
    box values [expr {$x - 0.3}]um [expr {$y - 0.5}]um [expr {$x + 1.3}]um [expr {$y + 1.0}]um
    erase metal3
    via via2 [expr {$x + 0.15}] $y [expr {$x + 0.85}] [expr {$y + 0.5}]
    via via3 [expr {$x + 0.15}] [expr {$y - 0.05}] [expr {$x + 0.85}] [expr {$y + 0.55}]
}
foreach x [concat $vbn_straps $vbc_straps] {
    rect metal4 $x $bottom [expr {$x + 1.0}] [expr {$n * $pitch_y + 9.4}]
}

# risers, from the bottom edge
for {set i 0} {$i < 20} {incr i} {
    foreach side {left right} {
        lassign [riser $side $i] x0 x1
        rect metal3 $x0 $bottom $x1 $highest
    }
}

# substrate tap ring on VSS
tap [expr {$ring_left - 1.0}] $bottom [expr {$ring_right + 1.0}] [expr {$bottom + 1.0}]
tap [expr {$ring_left - 1.0}] [expr {$top - 1.0}] [expr {$ring_right + 1.0}] $top
tap [expr {$ring_left - 1.0}] $bottom $ring_left $top
tap $ring_right $bottom [expr {$ring_right + 1.0}] $top

# ports at the bottom edge
foreach net $nets {
    lassign [riser left [lsearch -exact $nets $net]] x0 x1
    box values ${x0}um ${bottom}um ${x1}um [expr {$bottom + 0.4}]um
    label $net c metal3
}
foreach net {VBN VBC} x [list [lindex $vbn_straps 0] [lindex $vbc_straps 0]] {
    box values ${x}um ${bottom}um [expr {$x + 1.0}]um [expr {$bottom + 0.4}]um
    label $net c metal4
}
box values [expr {$ring_left - 1.0}]um ${bottom}um ${ring_left}um [expr {$bottom + 1.0}]um
label VSS c metal1

file mkdir build/layout
gds write build/layout/dac_array.gds
quit -noprompt
