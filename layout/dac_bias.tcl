source layout/procs.tcl

# XP2's copies of XP1; the mirror ratio is this count
set copies 28

# XP3's copies of XP1, half of them on each side of the mirror
set level_copies 8

# 10 x 10 capacitors on TIMER (XCT) and on FIXED (XFC)
set timer_caps 2
set fixed_caps 4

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

# power-down devices
# the drain switches keep their finger counts when the copies change, as XS2 and XS3 do in the
# netlist, and their finger pitch holds from L 0.26, below which the generator interleaves the
# gate contacts
set switch_l 0.5
set switch_pitch [expr {$switch_l + 0.29}]
device dac_bias_vbc_switch 1 $switch_l {nf 28}
device dac_bias_vdg_switch 1 $switch_l {nf 8} pfet
device dac_bias_dr_switch 1 $switch_l {}
device dac_bias_fixed_switch 1 0.15 {topc 0} pfet
device dac_bias_series 1 0.2 {botc 0}
device dac_bias_slow_n 0.42 1 {botc 0}
device dac_bias_slow_p 0.42 1 {topc 0} pfet
device dac_bias_logic_n 0.42 0.2 {botc 0}
device dac_bias_logic_p 0.84 0.15 {topc 0} pfet
device dac_bias_timer 0.42 20 {botc 0} pfet
device dac_bias_reservoir 10 10 {topc 1 botc 0}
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
        via via1 [expr {$x + 1.015}] -1.23 [expr {$x + 1.275}] -0.97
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

# XR1: drain down onto the bar, gate up to VBN
rect metal1 [expr {$xr - 3.26}] 1.1 [expr {$xr - 3.03}] 2.2
via via1 [expr {$xr - 0.13}] [expr {$yr + 5.99}] [expr {$xr + 0.13}] [expr {$yr + 6.25}]
rect metal2 [expr {$xr - 0.25}] [expr {$yr + 5.9}] [expr {$xr + 0.25}] [expr {$yr + 7.0}]

# XD: source to the tap, drain to its gate
rect metal1 [expr {$xt + 0.5}] [expr {$yd - 0.3}] [expr {$xd - 1.53}] [expr {$yd + 0.3}]
rect metal1 [expr {$xd + 1.48}] [expr {$yd + 0.8}] [expr {$xd + 1.76}] [expr {$yd + 1.235}]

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

# VDG along under the nmos, from the west edge past the last capacitor
rect metal2 $row_left 2.3 [expr {[lindex $right_caps end] + 3.3}] 2.65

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

# XY: drain to its gate
set xty [expr {[lindex $left_caps end] + 5.7}]
rect metal1 [expr {$xy + 2.98}] [expr {$yr + 5.8}] [expr {$xy + 3.26}] [expr {$yr + 6.235}]

# XRD: even strips VDG down to the line, odd strips up to the RDS line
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
rect metal2 [expr {$xrd - 2.0}] [expr {$yd + 0.95}] [expr {$xrd + 1.6}] [expr {$yd + 1.35}]

# power-down extension under the row, placed from the diode's site
# a pmos band on the row's well and tap, an nmos band, a channel of one metal 1 track a net, then
# the capacitors and the timer
set xm [expr {$diode * $pitch}]
set yp -3.3
set yn -5.6
set yns [expr {$yn - 0.155}]
set rail -6.7
set track_top -7.7
set track_step 0.5
set pins [dict create]
set stubs {}

# a net's stub into the channel: down from a band, or up from a capacitor (y then from the
# capacitors' centre line)
proc pin {net x y {way down}} {
    global pins stubs
    dict lappend pins $net [list $x $y $way]
    lappend stubs $x
}

proc via_at {kind x y} {
    set h [expr {$kind eq "via2" ? 0.14 : 0.13}]
    via $kind [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc stack {x y} {
    strip_via $x $y
    via_at via2 $x $y
}

proc riser {x y0 y1} {
    rect metal3 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1
}

# drain switches: XS3, XS1 under XP1's drain, XS2
set xs3 [expr {$xm - 5.0}]
set xs1 [expr {$xm + 1.145 + $switch_pitch / 2}]
set xs2 [expr {$xm + 14.0}]
set vdg_half [expr {4 * $switch_pitch}]
set vbc_half [expr {14 * $switch_pitch}]

# the band's well stops between XS3 and XS1 and starts again past XS2, so XS1 and XS2 are nmos
# on the substrate in the pmos band
set well_gap_west [expr {$xs1 - 1.1}]
set well_gap_east [expr {$xs2 + $vbc_half + 0.7}]
rect nwell $row_left -4.4 $well_gap_west -2.4
rect nwell $well_gap_east -4.4 $row_right -2.4
place dac_bias_vdg_switch xs3 $xs3 $yp
place dac_bias_dr_switch xs1 $xs1 $yp
place dac_bias_vbc_switch xs2 $xs2 $yp

# even strips up to the copies' drains, odd strips down to the bias
proc fingers {x nf up down} {
    global yp switch_pitch
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$x + ($k - $nf / 2.0) * $switch_pitch}]
        if {$k % 2} {
            strip_via $xs [expr {$yp - 0.3}]
            rect metal2 [expr {$xs - 0.13}] $down [expr {$xs + 0.13}] [expr {$yp - 0.3}]
        } else {
            strip_via $xs [expr {$yp + 0.3}]
            rect metal2 [expr {$xs - 0.13}] [expr {$yp + 0.3}] [expr {$xs + 0.13}] $up
        }
    }
}
fingers $xs3 8 -0.5 -4.5
fingers $xs2 28 -1.15 -4.5
rect metal2 [expr {$xs3 - $vdg_half - 0.13}] -4.55 [expr {$xs3 + $vdg_half + 0.13}] -4.15
rect metal2 [expr {$xs2 - $vbc_half - 0.13}] -4.55 [expr {$xs2 + $vbc_half + 0.13}] -4.15
rect metal2 [expr {$xs2 - $vbc_half - 0.13}] -1.5 [expr {$xs2 + $vbc_half + 0.13}] -1.1

# gates: both rows of contacts, BIAS_OFF on XS3 joined at the west end, BIAS_ON on XS1 and XS2
# joined at the east end, each out at its east end
set bar_west [expr {$xs3 - $vdg_half - 0.53}]
set off_east [expr {$xs3 + $vdg_half + 0.6}]
set on_west [expr {$xs1 - 0.23}]
set bar_east [expr {$xs2 + $vbc_half + 0.3}]
rect metal1 $bar_west [expr {$yp + 0.705}] $off_east [expr {$yp + 0.935}]
rect metal1 $bar_west [expr {$yp - 0.935}] [expr {$off_east + 0.43}] [expr {$yp - 0.705}]
rect metal1 $bar_west [expr {$yp - 0.935}] [expr {$bar_west + 0.25}] [expr {$yp + 0.935}]
via_at via1 [expr {$off_east + 0.3}] [expr {$yp - 0.82}]
pin BIAS_OFF [expr {$off_east + 0.3}] [expr {$yp - 0.82}]
rect metal1 $on_west [expr {$yp + 0.705}] $bar_east [expr {$yp + 0.935}]
rect metal1 $on_west [expr {$yp - 0.935}] [expr {$bar_east + 0.43}] [expr {$yp - 0.705}]
rect metal1 $bar_east [expr {$yp - 0.935}] [expr {$bar_east + 0.25}] [expr {$yp + 0.935}]
via_at via1 [expr {$bar_east + 0.3}] [expr {$yp - 0.82}]
pin BIAS_ON [expr {$bar_east + 0.3}] [expr {$yp - 0.82}]

# P2D on metal 3 over the P3D bar, P1D down from XP1's drain
set xj [expr {$xm + 11.6}]
via_at via2 $xj 0.4
via_at via2 $xj -1.3
riser $xj -1.45 0.65
set xp1d [expr {$xm + 1.145}]
strip_via $xp1d [expr {$yp + 0.3}]
rect metal2 [expr {$xp1d - 0.13}] [expr {$yp + 0.3}] [expr {$xp1d + 0.13}] -0.97

# DR, VDG and VBC down from above the row
set xdr [expr {$xs1 + $switch_pitch / 2}]
stack $xdr 1.235
stack $xdr [expr {$yp - 0.25}]
riser $xdr [expr {$yp - 0.39}] 1.375
via_at via2 $xs3 2.475
via_at via2 $xs3 -4.35
riser $xs3 -4.5 2.65
set xvbc [expr {$xd + 1.645}]
stack $xvbc 3.33
via_at via2 $xvbc -4.35
riser $xvbc -4.5 [expr {$yr + 7.0}]

# series switches under their sources: XSY, XSD, XSR
set xys [expr {$xy - 3.145}]
set xyd [expr {$xy + 3.145}]
set xrds [expr {$xrd - 1.81}]
set xrs [expr {$xr + 3.145}]
place dac_bias_series xsy [expr {$xys + 0.245}] $yn
place dac_bias_series xsd [expr {$xyd + 0.245}] $yn
place dac_bias_series xsr [expr {$xrs + 0.245}] $yn
foreach {x y} [list $xys 3.13 $xyd 4.75 $xrs 3.13] {
    stack $x $y
    stack $x $yns
    riser $x [expr {$yns - 0.14}] [expr {$y + 0.14}]
}
via_at via2 $xrds 4.75
via_at via2 $xrds $yns
riser $xrds [expr {$yns - 0.14}] 4.89
strip_via [expr {$xyd + 0.49}] $yns
rect metal2 [expr {$xyd + 0.36}] [expr {$yns - 0.14}] [expr {$xrds + 0.14}] [expr {$yns + 0.14}]
foreach x [list $xys $xrs] {
    rect metal1 [expr {$x + 0.375}] $rail [expr {$x + 0.605}] [expr {$yn - 0.655}]
}

# BIAS_ON: the series switches' gates, out at the east end
set xon [expr {$xrs + 0.955}]
rect metal1 [expr {$xys + 0.1}] [expr {$yn + 0.505}] [expr {$xon + 0.13}] [expr {$yn + 0.735}]
via_at via1 $xon [expr {$yn + 0.62}]
pin BIAS_ON $xon [expr {$yn + 0.62}]

# XFP west of XS3: source up to VDD, gate west of the FIXED stub and down to RESTART
set xfp [expr {$xm - 9.5}]
place dac_bias_fixed_switch xfp $xfp $yp
rect metal1 [expr {$xfp - 0.335}] [expr {$yp + 0.68}] [expr {$xfp - 0.105}] -2.1
rect metal1 [expr {$xfp - 0.6}] [expr {$yp - 1.0}] [expr {$xfp + 0.145}] [expr {$yp - 0.525}]
via_at via1 [expr {$xfp - 0.45}] [expr {$yp - 0.85}]
pin RESTART [expr {$xfp - 0.45}] [expr {$yp - 0.85}]
strip_via [expr {$xfp + 0.22}] [expr {$yp + 0.18}]
pin FIXED [expr {$xfp + 0.22}] [expr {$yp + 0.18}]

# XPD and XFN under XS2, on the VBC line
set xpd [expr {$xm + 8.0}]
place dac_bias_slow_n xpd $xpd $yn
rect metal1 [expr {$xpd - 0.2}] [expr {$yn + 0.3}] [expr {$xpd + 0.2}] [expr {$yn + 0.8}]
via_at via1 $xpd [expr {$yn + 0.62}]
pin BIAS_OFF $xpd [expr {$yn + 0.62}]
strip_via [expr {$xpd - 0.645}] $yns
rect metal2 [expr {$xpd - 0.775}] $yns [expr {$xpd - 0.515}] -4.35
rect metal1 [expr {$xpd + 0.53}] $rail [expr {$xpd + 0.76}] [expr {$yn - 0.365}]
set xfn [expr {$xm + 13.0}]
place dac_bias_series xfn $xfn $yn
strip_via [expr {$xfn - 0.245}] $yns
rect metal2 [expr {$xfn - 0.375}] $yns [expr {$xfn - 0.115}] -4.35
strip_via [expr {$xfn + 0.245}] $yns
pin FIXED [expr {$xfn + 0.245}] $yns
rect metal1 [expr {$xfn - 0.145}] [expr {$yn + 0.505}] [expr {$xfn + 1.03}] [expr {$yn + 0.735}]
via_at via1 [expr {$xfn + 0.9}] [expr {$yn + 0.62}]
pin RESTART [expr {$xfn + 0.9}] [expr {$yn + 0.62}]

# logic, a gate input a column: pmos over nmos, gate contacts joined in poly, the input taken west
# to a via
# a nor's first column passes its pmos drain to the second and takes the output from its nmos's
# west strip
proc column {kind x names in out} {
    global yp yn yns rail
    lassign $names p n
    if {$kind eq "slow"} {
        lassign {dac_bias_slow_p dac_bias_slow_n 0.645 0.645 0.5 -1.17 0.48 0.39 -0.235 -3.7} \
            pcell ncell sp sn half xi pad ptop ppad link
    } else {
        lassign {dac_bias_logic_p dac_bias_logic_n 0.22 0.245 0.165 -0.75 0.145 0.6 -0.445 -3.8} \
            pcell ncell sp sn half xi pad ptop ppad link
    }
    set ys [expr {$yp + 0.18}]
    place $ncell $n $x $yn
    if {$kind eq "pull"} {
        set top -4.47
    } else {
        place $pcell $p $x $yp
        rect poly [expr {$x - $half}] [expr {$yn + 0.4}] [expr {$x + $half}] $link
        set top [expr {$yp + $ppad}]
    }
    rect metal1 [expr {$x + $xi - 0.13}] [expr {$yn + 0.215}] [expr {$x + $pad}] $top
    via_at via1 [expr {$x + $xi}] -4.6
    pin $in [expr {$x + $xi}] -4.6
    if {$kind in {inv slow nor_a}} {
        rect metal1 [expr {$x - $sp - 0.115}] [expr {$yp + $ptop}] [expr {$x - $sp + 0.115}] -2.1
    }
    if {$kind eq "nor_a"} {
        rect metal1 [expr {$x + $sp - 0.115}] [expr {$ys - 0.125}] [expr {$x + 1.6 - $sp + 0.115}] [expr {$ys + 0.125}]
        rect metal1 [expr {$x + $sn - 0.115}] $rail [expr {$x + $sn + 0.115}] [expr {$yn - 0.365}]
        strip_via [expr {$x - $sn}] $yns
        pin $out [expr {$x - $sn}] $yns
        return [expr {$x - $sn}]
    }
    rect metal1 [expr {$x - $sn - 0.115}] $rail [expr {$x - $sn + 0.115}] [expr {$yn - 0.365}]
    strip_via [expr {$x + $sn}] $yns
    if {$kind ne "pull"} {
        strip_via [expr {$x + $sp}] $ys
        rect metal2 [expr {$x + min($sp, $sn) - 0.13}] $yns [expr {$x + max($sp, $sn) + 0.13}] $ys
    }
    pin $out [expr {$x + $sn}] $yns
    return [expr {$x + $sn}]
}

set x [expr {$bar_east + 1.6}]
set last inv
set outs [dict create]
foreach {kind names in out} {
    inv   {xi1p xi1n} PD PD_N
    inv   {xi2p xi2n} PD_N PD_D
    inv   {xi3p xi3n} PD_D BIAS_ON
    inv   {xi4p xi4n} BIAS_ON BIAS_OFF
    nor_a {xspa xsna} BIAS_OFF RESTART
    nor_b {xspb xsnb} HOLD RESTART
    nor_a {xdpa xdna} HOLD DUMMY_ON
    nor_b {xdpb xdnb} BIAS_ON DUMMY_ON
    inv   {xhip xhin} HOLD HOLD_N
    nor_a {xhpa xhna} PD HOLD
    nor_b {xhpb xhnb} TRIP_N HOLD
    inv   {xt3p xt3n} TRIP2 TRIP_N
    inv   {xt2p xt2n} TRIP1 TRIP2
    slow  {xt1p xt1n} TIMER TRIP1
    pull  {- xtr} PD TIMER
} {
    if {"slow" in [list $kind $last]} {
        set x [expr {$x + 0.4}]
    }
    dict set outs $out [column $kind $x $names $in $out]
    set x [expr {$x + 1.6}]
    set last $kind
}
set ports [dict create PD [expr {$bar_east + 0.85}]]
foreach net {HOLD HOLD_N DUMMY_ON RESTART} {
    dict set ports $net [dict get $outs $net]
}

# capacitors west of the timer, each gate on a stub clear of the bands' stubs
proc clear {x0} {
    global stubs
    for {set i 0} {$i <= 94} {incr i} {
        set x [expr {$x0 + ($i % 2 ? 1 : -1) * (($i + 1) / 2) * 0.1}]
        set free 1
        foreach s $stubs {
            if {abs($x - $s) < 0.45} { set free 0; break }
        }
        if {$free} { return $x }
    }
    error "no room for a stub near $x0"
}
set xtc [expr {$xm + 47.0}]
set reservoirs {}
for {set i 0} {$i < $timer_caps + $fixed_caps} {incr i} {
    set xc [expr {$xtc - 17.0 - $i * 11.0}]
    set net [expr {$i < $timer_caps ? "TIMER" : "FIXED"}]
    lappend reservoirs [list $xc $net]
}
foreach r $reservoirs {
    lassign $r xc net
    pin $net [clear $xc] 5.12 up
}
pin TIMER [expr {$xtc + 10.145}] 3.42 up
pin PD [clear $xtc] 3.95 up
set xvdd [expr {$xtc + 10.8}]
lappend stubs $xvdd

# tracks by left edge
set spans {}
dict for {net list} $pins {
    set xs [lmap p $list {lindex $p 0}]
    if {[dict exists $ports $net]} { lappend xs [dict get $ports $net] }
    lappend spans [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}
set ends {}
set track [dict create]
foreach s [lsort -real -index 1 $spans] {
    lassign $s net lo hi
    set t 0
    while {$t < [llength $ends] && [lindex $ends $t] > $lo - 0.6} { incr t }
    if {$t == [llength $ends]} { lappend ends $hi } else { lset ends $t $hi }
    dict set track $net [expr {$track_top - $t * $track_step}]
}
set yc [expr {$track_top - ([llength $ends] - 1) * $track_step - 5.7}]
set south [expr {$yc - 5.95}]
set west [tcl::mathfunc::min $row_left [expr {[lindex $reservoirs end 0] - 6.6}]]

dict for {net list} $pins {
    set y [dict get $track $net]
    set xs [lmap p $list {lindex $p 0}]
    rect metal1 [expr {[tcl::mathfunc::min {*}$xs] - 0.13}] [expr {$y - 0.13}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.13}] [expr {$y + 0.13}]
    foreach p $list {
        lassign $p x y0 way
        if {$way eq "up"} {
            set y0 [expr {$yc + $y0}]
            via_at via1 $x $y0
        }
        rect metal2 [expr {$x - 0.13}] [expr {min($y0, $y)}] [expr {$x + 0.13}] [expr {max($y0, $y)}]
        via_at via1 $x $y
    }
}

# VSS: a tap over the channel and one under the capacitors, joined at the west end
tap [expr {$west + 0.4}] [expr {$rail - 0.5}] [expr {$row_right - 0.4}] $rail
tap [expr {$west + 0.4}] $south [expr {$row_right - 0.4}] [expr {$south + 0.5}]
rect metal1 [expr {$west + 0.4}] $south [expr {$west + 0.9}] $rail
set xvss [expr {$xty + 0.3}]
stack $xvss 3.13
stack $xvss [expr {$rail - 0.25}]
riser $xvss [expr {$rail - 0.39}] 3.27

# XCT and XFC
set count 0
foreach r $reservoirs {
    lassign $r xc net
    set name [expr {$net eq "TIMER" ? "xct" : "xfc"}]
    place dac_bias_reservoir $name[incr count] $xc $yc
    foreach side {-1 1} {
        set xs [expr {$xc + $side * 5.145}]
        rect metal1 [expr {$xs - 0.115}] [expr {$south + 0.5}] [expr {$xs + 0.115}] [expr {$yc - 5.155}]
    }
}

# release timer: five pmos stacked in series from VDD at the west end of the bottom one to TIMER
# at the east end of the top one, gates joined down the middle
for {set k 0} {$k < 5} {incr k} {
    set y [expr {$yc + 3.6 - 1.6 * $k}]
    place dac_bias_timer xtc[expr {$k + 1}] $xtc $y
    if {$k < 4} {
        set xs [expr {$xtc + ($k % 2 ? 10.145 : -10.145)}]
        strip_via $xs [expr {$y - 0.18}]
        strip_via $xs [expr {$y - 1.78}]
        rect metal2 [expr {$xs - 0.13}] [expr {$y - 1.78}] [expr {$xs + 0.13}] [expr {$y - 0.18}]
    }
}
rect metal1 [expr {$xtc - 0.15}] [expr {$yc - 2.565}] [expr {$xtc + 0.15}] [expr {$yc + 4.065}]
tap [expr {$xtc - 11.0}] [expr {$yc - 4.6}] [expr {$xtc + 11.0}] [expr {$yc - 4.1}] nsd nsc
rect metal1 [expr {$xtc - 10.26}] [expr {$yc - 4.1}] [expr {$xtc - 10.03}] [expr {$yc - 3.19}]
rect nwell [expr {$xtc - 11.2}] [expr {$yc - 4.9}] [expr {$xtc + 11.2}] [expr {$yc + 4.4}]
via_at via1 $xvdd [expr {$yc - 4.35}]
via_at via1 $xvdd -1.825
rect metal2 [expr {$xvdd - 0.13}] [expr {$yc - 4.35}] [expr {$xvdd + 0.13}] -1.825

# the mirror's and the top level's ports, down to the south edge on metal 3
dict for {net x} $ports {
    set y [dict get $track $net]
    via_at via2 $x $y
    riser $x $south [expr {$y + 0.14}]
}

# ports
box values [expr {$xr - 0.25}]um [expr {$yr + 6.6}]um [expr {$xr + 0.25}]um [expr {$yr + 7.0}]um
label VBN c metal2
box values [expr {$xvbc - 0.2}]um [expr {$yr + 6.6}]um [expr {$xvbc + 0.2}]um [expr {$yr + 7.0}]um
label VBC c metal3
box values ${row_left}um 2.3um [expr {$row_left + 0.5}]um 2.65um
label VDG c metal2
dict for {net x} $ports {
    box values [expr {$x - 0.2}]um ${south}um [expr {$x + 0.2}]um [expr {$south + 0.4}]um
    label $net c metal3
}
box values [expr {$row_left + 0.4}]um -2.1um [expr {$row_left + 1.0}]um -1.55um
label VDD c metal1
box values ${xt}um 2.1um [expr {$xt + 0.6}]um 2.7um
label VSS c metal1

file mkdir build/layout
gds write build/layout/dac_bias.gds
quit -noprompt
