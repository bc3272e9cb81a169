source layout/procs.tcl

# XP2's copies of XP1; the mirror ratio is this count
set copies 28

# XP3's copies of XP1, half of them on each side of the mirror
set level_copies 8

# lengths in um; a pmos site's origin is its device's centre, the source on the left
set pitch 3.0
set half [expr {$level_copies / 2}]
set sites [expr {$copies + $level_copies + 3}]
set first 1
set last [expr {$sites - 2}]
set mirror_first [expr {$first + $half}]
set mirror_last [expr {$mirror_first + $copies}]
set diode [expr {$mirror_first + $copies / 2}]
set row_left -1.97
set row_right [expr {($sites - 1) * $pitch + 1.97}]

# gate contacts on top, so that the nmos drains drop freely onto the DR bar below them, and the
# capacitor's towards the row, where VDG runs
device dac_bias_pmos 2 2 {topc 1 botc 0} pfet
device dac_bias_replica 12 6 {topc 1 botc 0}
device dac_bias_diode 2 3 {topc 1 botc 0}
device dac_bias_switch 0.42 0.2 {nf 8}
device dac_bias_capacitor 10 10 {topc 0 botc 1}
load dac_bias -silent

# pmos row: dummies at both ends, XP3 inside them, XP1 in the middle of XP2
for {set i 0} {$i < $sites} {incr i} {
    set x [expr {$i * $pitch}]
    if {$i < $first || $i > $last} {
        place dac_bias_pmos [format xdummy_%d $i] $x 0
        # dummy: gate and drain on VDD
        rect metal1 [expr {$x + 1.03}] -1.6 [expr {$x + 1.26}] -1.1
        rect metal1 [expr {$x - 1.26}] 0.8 [expr {$x - 0.98}] 1.255
    } elseif {$i == $diode} {
        place dac_bias_pmos xp1 $x 0
        rect metal1 [expr {$x + 1.03}] 0.8 [expr {$x + 1.26}] 1.1
    } elseif {$i < $mirror_first || $i > $mirror_last} {
        place dac_bias_pmos [format xp3_%d $i] $x 0
        via via1 [expr {$x + 1.015}] -0.63 [expr {$x + 1.275}] -0.37
    } else {
        place dac_bias_pmos [format xp2_%d $i] $x 0
        via via1 [expr {$x + 1.015}] 0.27 [expr {$x + 1.275}] 0.53
    }
    rect metal1 [expr {$x - 1.26}] -1.6 [expr {$x - 1.03}] -1.1
}
rect nwell $row_left -2.4 $row_right 1.5
tap [expr {$row_left + 0.4}] -2.1 [expr {$row_right - 0.4}] -1.55 nsd nsc
set x0 [expr {$first * $pitch}]
set x1 [expr {$last * $pitch}]
rect metal1 [expr {$x0 - 0.98}] 1.025 [expr {$x1 + 0.98}] 1.45
rect metal2 [expr {$mirror_first * $pitch + 0.8}] 0.15 $row_right 0.65
rect metal2 $row_left -0.75 [expr {$x1 + 1.4}] -0.25

# nmos above the row: XR1, a substrate tap, XD
set xr [expr {$diode * $pitch - 2.5}]
set yr 8.2
set xt [expr {$xr + 3.7}]
set xd [expr {$xr + 6.6}]
set yd 3.6
place dac_bias_replica xr1 $xr $yr
place dac_bias_diode xd $xd $yd
tap $xt 2.1 [expr {$xt + 0.6}] [expr {$yr + 6.3}]

# XR1: drain down onto the bar, source to the tap, gate up to VBN
rect metal1 [expr {$xr - 3.26}] 1.1 [expr {$xr - 3.03}] 2.2
rect metal1 [expr {$xr + 3.03}] [expr {$yr - 0.3}] [expr {$xt + 0.1}] [expr {$yr + 0.3}]
via via1 [expr {$xr - 0.13}] [expr {$yr + 5.99}] [expr {$xr + 0.13}] [expr {$yr + 6.25}]
rect metal2 [expr {$xr - 0.25}] [expr {$yr + 5.9}] [expr {$xr + 0.25}] [expr {$yr + 7.0}]

# XD: source to the tap, drain to its gate and down to VBC
rect metal1 [expr {$xt + 0.5}] [expr {$yd - 0.3}] [expr {$xd - 1.53}] [expr {$yd + 0.3}]
rect metal1 [expr {$xd + 1.48}] [expr {$yd + 0.8}] [expr {$xd + 1.76}] [expr {$yd + 1.235}]
rect metal1 [expr {$xd + 1.53}] 1.85 [expr {$xd + 1.76}] [expr {$yd - 1.0}]
via via1 [expr {$xd + 1.515}] 1.9 [expr {$xd + 1.775}] 2.16
rect metal2 [expr {$xd + 1.395}] 0.3 [expr {$xd + 1.895}] 2.21

# dump-gate level left of XR1: three of XC, each with a tap on its right, then XY and XRD
# the other three of XC right of XD, where the row has nothing above it
set xrd [expr {$xr - 6.2}]
set xy [expr {$xr - 12.5}]
set yc 7.6
set top [expr {$yr + 6.8}]
set left_caps {}
set right_caps {}
for {set i 0} {$i < 3} {incr i} {
    lappend left_caps [expr {$xr - 46.5 + $i * 12.0}]
    lappend right_caps [expr {$xd + 9.0 + $i * 12.0}]
}
set caps [concat $left_caps $right_caps]
set count 0
foreach xc $caps {
    place dac_bias_capacitor xc[incr count] $xc $yc
}
place dac_bias_replica xy $xy $yr
place dac_bias_switch xrd $xrd $yd
foreach xc [lrange $caps 0 end-1] {
    tap [expr {$xc + 5.7}] 2.1 [expr {$xc + 6.3}] $top
}

# VDG from the row up the side of the last left XP3, then along under the nmos
set xv [expr {($mirror_first - 1) * $pitch}]
rect metal2 [expr {$xv + 0.895}] -0.75 [expr {$xv + 1.395}] 2.65
rect metal2 [expr {[lindex $left_caps 0] - 3.3}] 2.3 [expr {$xrd + 2.09}] 2.65

# VDG to the right three of XC: up from the row's bar on metal 3 over VBC, then along under them
set xh [expr {[lindex $right_caps 1] + 1.36}]
via via2 $xh -0.64 [expr {$xh + 0.28}] -0.36
via via2 $xh 2.335 [expr {$xh + 0.28}] 2.615
rect metal3 [expr {$xh - 0.05}] -0.665 [expr {$xh + 0.33}] 2.64
rect metal2 [expr {[lindex $right_caps 0] - 3.3}] 2.3 [expr {[lindex $right_caps end] + 3.3}] 2.65

# XC: gates onto VDG, both strips up to a VSS line over the block
foreach xc $caps {
    foreach dx {-3.0 0.0 3.0} {
        via via1 [expr {$xc + $dx - 0.13}] 2.345 [expr {$xc + $dx + 0.13}] 2.605
    }
    foreach side {-1 1} {
        set xs [expr {$xc + $side * 5.145}]
        rect metal1 [expr {$xs - 0.115}] [expr {$yc + 5.0}] [expr {$xs + 0.115}] $top
    }
}
rect metal1 [expr {[lindex $caps 0] - 5.26}] [expr {$yr + 6.4}] [expr {[lindex $caps end] + 5.26}] $top
rect metal1 $xt [expr {$yr + 6.2}] [expr {$xt + 0.6}] $top

# XY: source to the tap, drain to its gate and across to Y
set xty [expr {[lindex $left_caps end] + 5.7}]
rect metal1 [expr {$xty + 0.5}] [expr {$yr - 0.3}] [expr {$xy - 3.03}] [expr {$yr + 0.3}]
rect metal1 [expr {$xy + 2.98}] [expr {$yr + 5.8}] [expr {$xy + 3.26}] [expr {$yr + 6.235}]
via via1 [expr {$xy + 3.015}] [expr {$yd + 1.02}] [expr {$xy + 3.275}] [expr {$yd + 1.28}]
rect metal2 [expr {$xy + 3.0}] [expr {$yd + 1.0}] [expr {$xrd + 1.6}] [expr {$yd + 1.3}]

# XRD: even strips VDG down to the line, odd strips Y up to XY
# the generator puts the gate contacts of even fingers at the bottom and of odd fingers at the top,
# so both rows join a bar on the left that drops onto VDG
for {set i 0} {$i <= 8} {incr i} {
    set xs [expr {$xrd - 1.96 + $i * 0.49}]
    strip_via $xs $yd
    if {$i % 2} {
        rect metal2 [expr {$xs - 0.13}] [expr {$yd - 0.18}] [expr {$xs + 0.13}] [expr {$yd + 1.3}]
    } else {
        rect metal2 [expr {$xs - 0.13}] 2.3 [expr {$xs + 0.13}] [expr {$yd + 0.18}]
    }
}
set xg [expr {$xrd - 2.7}]
rect metal1 $xg 2.3 [expr {$xg + 0.28}] [expr {$yd + 0.6}]
rect metal1 $xg [expr {$yd - 0.6}] [expr {$xrd + 1.37}] [expr {$yd - 0.37}]
rect metal1 $xg [expr {$yd + 0.37}] [expr {$xrd + 1.86}] [expr {$yd + 0.6}]
via via1 [expr {$xg + 0.01}] 2.345 [expr {$xg + 0.27}] 2.605

# ports
box values [expr {$xr - 0.25}]um [expr {$yr + 6.6}]um [expr {$xr + 0.25}]um [expr {$yr + 7.0}]um
label VBN c metal2
box values [expr {$row_right - 0.5}]um 0.15um ${row_right}um 0.65um
label VBC c metal2
box values ${row_left}um -0.75um [expr {$row_left + 0.5}]um -0.25um
label VDG c metal2
box values [expr {$row_left + 0.4}]um -2.1um [expr {$row_left + 1.0}]um -1.55um
label VDD c metal1
box values ${xt}um 2.1um [expr {$xt + 0.6}]um 2.7um
label VSS c metal1

file mkdir build/layout
gds write build/layout/dac_bias.gds
quit -noprompt
