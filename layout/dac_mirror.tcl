source layout/dac_unit.tcl

set pitch_x 7.2
set pitch_y 25.7

# drain of each unit-equivalent, rows from the bottom
# the eight on DIODE sit one in each column and two in each row, point-symmetric with no x y moment,
# so that they share the 24's centroid and second moments; DIODE sites are named from xm_00 in
# reading order, then the RX sites
set drains {
    {RX    DIODE RX    RX    RX    DIODE RX    RX   }
    {RX    RX    RX    DIODE RX    RX    RX    DIODE}
    {DIODE RX    RX    RX    DIODE RX    RX    RX   }
    {RX    RX    DIODE RX    RX    RX    DIODE RX   }
}
set rows [llength $drains]
set cols [llength [lindex $drains 0]]
set names [dict create]
set k 0
foreach net {DIODE RX} {
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            if {[lindex $drains $r $c] eq $net} { dict set names [list $r $c] [format xm_%02d $k]; incr k }
        }
    }
}

# drain of each ring unit
# the middle pair of each side takes RING: the eight share the array's centroid and no corner
proc ring_net {row col} {
    global rows cols
    set middle_row [expr {$row == $rows / 2 || $row == $rows / 2 + 1}]
    set middle_col [expr {$col == $cols / 2 || $col == $cols / 2 + 1}]
    set edge_row [expr {$row == 0 || $row == $rows + 1}]
    set edge_col [expr {$col == 0 || $col == $cols + 1}]
    if {($edge_row && $middle_col) || ($edge_col && $middle_row)} { return RING }
    return RING_LOW
}

# via 1 centred on (x1, y1) and via 2 on (x2, y2), joined on metal 2
proc via12 {x1 y1 x2 y2} {
    via via1 [expr {$x1 - 0.13}] [expr {$y1 - 0.13}] [expr {$x1 + 0.13}] [expr {$y1 + 0.13}]
    via via2 [expr {$x2 - 0.14}] [expr {$y2 - 0.14}] [expr {$x2 + 0.14}] [expr {$y2 + 0.14}]
    rect metal2 [expr {min($x1, $x2) - 0.14}] [expr {min($y1, $y2) - 0.14}] \
        [expr {max($x1, $x2) + 0.14}] [expr {max($y1, $y2) + 0.14}]
}

proc via2_at {x y} {
    via via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# switches and logic
device dac_mirror_switch 1 0.2 {topc 0}
device dac_mirror_nmos 0.42 0.2 {botc 0}
device dac_mirror_pmos 0.84 0.15 {topc 0} pfet

load dac_mirror -silent
set left -3.29
set right [expr {($cols + 1) * $pitch_x + 3.5}]
set ring_left [expr {$left - 6.7}]
set ring_right [expr {$right + 1.0}]
set bottom -14.0
set top [expr {($rows + 2) * $pitch_y - 6.2}]
set unit_right [expr {$cols * $pitch_x + 1.0}]

# outward from the array on the left: VBN and VBC straps, the DIODE and RX risers
set vbn_x [expr {$left - 1.6}]
set vbc_x [expr {$left - 3.1}]
set riser [dict create DIODE [expr {$left - 4.8}] RX [expr {$left - 5.5}]]
set track [dict create DIODE 0 RX 2 RING 0 RING_LOW 2]

# ring rows: straps across the ring at these heights in the row; side columns: one metal-3 line a
# net at these offsets from the unit's centre
set strap [dict create DUMMY -6.15 VDD 9.05 RING 10.54 RING_LOW 11.54]
set side [dict create VDD -2.4 DUMMY -1.2 RING 1.2 RING_LOW 2.4]
set strap_left -2.8
set strap_right [expr {($cols + 1) * $pitch_x + 2.8}]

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
        foreach net {DIODE RX} {
            set ty [expr {$y + $track_y0 + [dict get $track $net] * $track_step}]
            set tc [expr {$ty + $track_w / 2}]
            set x0 [dict get $riser $net]
            rect metal2 $x0 $ty $unit_right [expr {$ty + $track_w}]
            via via2 [expr {$x0 + 0.06}] [expr {$tc - 0.14}] [expr {$x0 + 0.34}] [expr {$tc + 0.14}]
        }
    } else {
        rect metal2 $strap_left [expr {$y - 6.5}] $strap_right [expr {$y - 5.8}]
        rect metal2 $strap_left [expr {$y + 8.7}] $strap_right [expr {$y + 9.4}]
        foreach net {RING RING_LOW} {
            set ty [expr {$y + $track_y0 + [dict get $track $net] * $track_step}]
            rect metal2 $strap_left $ty $strap_right [expr {$ty + $track_w}]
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
            continue
        }
        place dac_unit [format xd_%02d_%02d $row $col] $x $y
        set net [ring_net $row $col]
        if {!$unit_row} {
            # ring row: M1 gate to DUMMY, cascode gate to VDD, drain to its net's track
            via via1 [expr {$x - 0.13}] [expr {$y - 6.25}] [expr {$x + 0.13}] [expr {$y - 5.99}]
            via via1 [expr {$x - 1.63}] [expr {$y + 8.89}] [expr {$x - 1.37}] [expr {$y + 9.15}]
            set tc [expr {$y + $track_y0 + [dict get $track $net] * $track_step + $track_w / 2}]
            via via1 [expr {$x + 0.16}] [expr {$tc - 0.13}] [expr {$x + 0.42}] [expr {$tc + 0.13}]
            continue
        }
        # side column, under the array's straps: each pin rises on metal 1 to a free height
        set xd [expr {$x + [dict get $side DUMMY]}]
        rect metal1 [expr {$xd - 0.15}] [expr {$y - 6.1}] [expr {$xd + 0.15}] [expr {$y - 5.0}]
        via12 $xd [expr {$y - 5.07}] $xd [expr {$y - 4.56}]
        set xv [expr {$x + [dict get $side VDD]}]
        rect metal1 [expr {$xv - 0.15}] [expr {$y + 9.0}] [expr {$xv + 0.15}] [expr {$y + 12.3}]
        via12 $xv [expr {$y + 12.2}] $xv [expr {$y + 12.75}]
        set yd [expr {$y + $track_y0 + 6 * $track_step + $track_w / 2}]
        via12 [expr {$x + 0.29}] $yd [expr {$x + [dict get $side $net]}] $yd
    }
}

# side columns' lines, joined to the ring rows' straps
set last_ring [expr {($rows + 1) * $pitch_y}]
foreach col [list 0 [expr {$cols + 1}]] {
    foreach net {VDD DUMMY RING RING_LOW} {
        set x [expr {$col * $pitch_x + [dict get $side $net]}]
        set yc [dict get $strap $net]
        rect metal3 [expr {$x - 0.2}] [expr {$yc - 0.3}] [expr {$x + 0.2}] [expr {$last_ring + $yc + 0.3}]
        via2_at $x $yc
        via2_at $x [expr {$last_ring + $yc}]
    }
}

# straps and risers
set last [expr {$rows * $pitch_y}]
rect metal3 $vbn_x $bottom [expr {$vbn_x + 1.0}] [expr {$last - 5.8}]
rect metal3 $vbc_x $bottom [expr {$vbc_x + 1.0}] [expr {$last + 9.4}]

# below the ring, beside each other: a row of switches over two tracks, and the logic
# the switches form one chain, neighbours sharing a node on a metal-1 pad, with the VBN pad under
# the VBN riser; VBN and DUMMY stay on their pads and the ring straps, clear of the logic's
# metal-4 runs below
set switch_y -8.3
set switch_pitch 2.4
set switch_x0 [expr {$vbn_x + 0.5 - $switch_pitch / 2}]
set pad_y [expr {$switch_y + 0.155}]
set chain {
    DIODE xh2 HOLD VBN xh1 HOLD IREF xs1 HOLD_N DUMMY xs2 HOLD_N DIODE xsr RNG_N RX xsv RNG VDD
    xv4 LOW_RESTART RING_LOW xs4 LOW_DOWN DUMMY xs3 DUMMY_ON RING xv3 RESTART VDD
}
set nodes {}
set gates {}
set i 0
foreach {node name gate} [lrange $chain 0 end-1] {
    set x [expr {$switch_x0 + $i * $switch_pitch}]
    place dac_mirror_switch $name $x $switch_y
    lappend nodes $node [expr {$x - $switch_pitch / 2}]
    dict set gates $gate $x
    incr i
}
lappend nodes [lindex $chain end] [expr {$x + $switch_pitch / 2}]

# pads: via 2 on the node's line, or on its riser at the ends; each node's metal 3 goes up to the
# ring row's straps, down to a track or the bottom edge, or meets its riser
set last_switch $x
foreach {net x} $nodes {
    rect metal1 [expr {$x - $switch_pitch / 2 + 0.13}] [expr {$switch_y - 0.345}] \
        [expr {$x + $switch_pitch / 2 - 0.13}] [expr {$switch_y + 0.655}]
    if {$x < $switch_x0} { set x [expr {[dict get $riser DIODE] + 0.2}] }
    via12 [expr {$x + 0.6}] $pad_y $x $pad_y
    dict lappend lines $net $x
}

# gates: HOLD and HOLD_N join their pairs on metal 1, each other gate drops to metal 3
set gate_y1 [expr {$switch_y - 1.17}]
set gate_y2 [expr {$switch_y - 1.66}]
foreach gate {HOLD HOLD_N} {
    set x1 [dict get $gates $gate]
    set x0 [expr {$x1 - $switch_pitch}]
    rect metal1 [expr {$x0 - 0.145}] [expr {$switch_y - 0.735}] [expr {$x1 + 0.145}] [expr {$switch_y - 0.505}]
}
dict for {gate x} $gates {
    rect metal1 [expr {$x - 0.145}] [expr {$gate_y1 - 0.13}] [expr {$x + 0.145}] [expr {$switch_y - 0.505}]
    via12 $x $gate_y1 $x $gate_y2
}

# ring nets up to the ring row's straps
foreach net {DUMMY RING RING_LOW VDD} {
    set yc [dict get $strap $net]
    foreach x [dict get $lines $net] {
        rect metal3 [expr {$x - 0.2}] [expr {$pad_y - 0.2}] [expr {$x + 0.2}] [expr {$yc + 0.2}]
        via2_at $x $yc
    }
}

# tracks: DIODE above RX, from the risers to the pads
set tracks [dict create DIODE -10.55 RX -11.25]
dict for {net yc} $tracks {
    set xa [expr {[dict get $riser $net] + 0.2}]
    set xb [lindex [dict get $lines $net] end]
    rect metal2 [expr {$xa - 0.14}] [expr {$yc - 0.14}] [expr {$xb + 0.14}] [expr {$yc + 0.14}]
    via2_at $xa $yc
    via2_at $xb $yc
    rect metal3 [expr {$xb - 0.2}] [expr {$yc - 0.2}] [expr {$xb + 0.2}] [expr {$pad_y + 0.2}]
}
set x [dict get $riser DIODE]
rect metal3 $x [expr {[dict get $tracks DIODE] - 0.2}] [expr {$x + 0.4}] [expr {$last + $track_y0 + $track_w}]
set x [dict get $riser RX]
rect metal3 $x [expr {[dict get $tracks RX] - 0.2}] [expr {$x + 0.4}] [expr {$last + $track_y0 + 2 * $track_step + $track_w}]

# logic: one column an inverter or half a NOR gate, the nmos over the bottom tap and the pmos
# above it with the gate contacts facing; strips marked VSS or VDD go to the taps, RA and LA are
# joined on metal 1, the others get a via
set logic_x 20.5
set logic_pitch 2.4
set nmos_y [expr {$bottom + 2.0}]
set pmos_y [expr {$nmos_y + 2.4}]
set pin_y [expr {$nmos_y + 0.8}]
set pin_up [expr {$nmos_y + 1.35}]
set well_tap_y [expr {$pmos_y + 1.3}]
set columns {
    xrin xrip {VSS RESTART_N} {VDD RESTART_N} -0.75
    xrnb xrpb {LOW_RESTART VSS} {LOW_RESTART RA} -0.75
    xrna xrpa {VSS LOW_RESTART} {RA VDD} 1.2
    xlna xlpa {LOW_DOWN VSS} {VDD LA} -1.2
    xlnb xlpb {VSS LOW_DOWN} {LA LOW_DOWN} 0.75
    xdin xdip {DUMMY_OFF VSS} {DUMMY_OFF VDD} 0.75
}
set k 0
set strips [dict create]
set pins [dict create]
foreach {nmos pmos nnets pnets pin} $columns {
    set x [expr {$logic_x + $k * $logic_pitch}]
    place dac_mirror_nmos $nmos $x $nmos_y
    place dac_mirror_pmos $pmos $x $pmos_y
    foreach net $nnets side {-1 1} {
        set xs [expr {$x + $side * 0.245}]
        if {$net eq "VSS"} {
            rect metal1 [expr {$xs - 0.115}] [expr {$bottom + 0.9}] [expr {$xs + 0.115}] [expr {$nmos_y - 0.3}]
        } else {
            strip_via $xs [expr {$nmos_y - 0.155}]
            dict lappend strips $net $xs
        }
    }
    foreach net $pnets side {-1 1} {
        set xs [expr {$x + $side * 0.22}]
        if {$net eq "VDD"} {
            rect metal1 [expr {$xs - 0.115}] [expr {$pmos_y + 0.5}] [expr {$xs + 0.115}] [expr {$pmos_y + 1.05}]
        } elseif {$net ni {RA LA}} {
            strip_via $xs [expr {$pmos_y + 0.18}]
        }
    }
    # gate: both contacts joined, then to the pin beside the column; xrna and xlna share one pin
    rect metal1 [expr {$x - 0.145}] [expr {$nmos_y + 0.215}] [expr {$x + 0.145}] [expr {$pmos_y - 0.445}]
    set xp [expr {$x + $pin}]
    rect metal1 [expr {min($xp, $x) - 0.13}] [expr {$pin_y - 0.13}] [expr {max($xp, $x) + 0.13}] [expr {$pin_y + 0.13}]
    dict set pins $nmos $xp
    incr k
}
foreach k {1 3} {
    set x [expr {$logic_x + $k * $logic_pitch}]
    rect metal1 [expr {$x + 0.105}] [expr {$pmos_y + 0.2}] [expr {$x + $logic_pitch - 0.105}] [expr {$pmos_y + 0.6}]
}

# inverter outputs on metal 2 to the NOR gates' pins
foreach {net target} {RESTART_N xrnb DUMMY_OFF xlnb} {
    set xa [lindex [dict get $strips $net] 0]
    set xp [dict get $pins $target]
    strip_via $xp $pin_y
    rect metal2 [expr {$xa - 0.13}] [expr {$nmos_y - 0.155}] [expr {$xa + 0.13}] [expr {$pmos_y + 0.18}]
    rect metal2 [expr {min($xa, $xp) - 0.13}] [expr {$pin_y - 0.13}] [expr {max($xa, $xp) + 0.13}] [expr {$pin_y + 0.13}]
}

# NOR outputs: the nmos drains joined under the column whose pmos drain is the output
foreach {net xo} [list LOW_RESTART [expr {$logic_x + $logic_pitch - 0.245}] LOW_DOWN [expr {$logic_x + 4 * $logic_pitch + 0.245}]] {
    lassign [dict get $strips $net] xa xb
    rect metal2 [expr {$xa - 0.13}] [expr {$nmos_y - 0.285}] [expr {$xb + 0.13}] [expr {$nmos_y - 0.025}]
    rect metal2 [expr {$xo - 0.13}] [expr {$nmos_y - 0.155}] [expr {$xo + 0.13}] [expr {$pmos_y + 0.18}]
    via2_at $xo $pin_up
    dict set pins $net $xo
}

# inputs
foreach {net target} {RESTART xrin RNG xrna DUMMY_ON xdin} {
    set x [dict get $pins $target]
    strip_via $x $pin_y
    via12 $x $pin_y $x $pin_up
    dict set pins $net $x
}

# well tap on VDD, joined to the last pad
set well_left [expr {$logic_x - 1.0}]
set well_right [expr {$logic_x + 5 * $logic_pitch + 1.0}]
tap $well_left [expr {$well_tap_y - 0.3}] $well_right [expr {$well_tap_y + 0.3}] nsd nsc
rect nwell [expr {$well_left - 0.3}] [expr {$pmos_y - 0.74}] [expr {$well_right + 0.3}] [expr {$well_tap_y + 0.55}]
rect metal1 [expr {$last_switch + 2.0}] [expr {$well_tap_y - 0.3}] $well_left [expr {$well_tap_y + 0.3}]

# switch gates to the logic on metal 4, one height a net
set links {RESTART -10.4 LOW_RESTART -11.1 RNG -11.8 LOW_DOWN -12.5 DUMMY_ON -13.2}
foreach {net yc} $links {
    set xa [dict get $gates $net]
    set xb [dict get $pins $net]
    rect metal3 [expr {$xa - 0.2}] [expr {$yc - 0.2}] [expr {$xa + 0.2}] [expr {$gate_y2 + 0.2}]
    rect metal3 [expr {$xb - 0.2}] [expr {min($yc, $pin_up) - 0.2}] [expr {$xb + 0.2}] [expr {max($yc, $pin_up) + 0.2}]
    rect metal4 [expr {$xa - 0.165}] [expr {$yc - 0.165}] [expr {$xb + 0.165}] [expr {$yc + 0.165}]
    foreach x [list $xa $xb] {
        via via3 [expr {$x - 0.16}] [expr {$yc - 0.16}] [expr {$x + 0.16}] [expr {$yc + 0.16}]
    }
}

# ports: metal-3 lines to the bottom edge
set ports [list HOLD [dict get $gates HOLD] IREF [lindex [dict get $lines IREF] 0] HOLD_N [dict get $gates HOLD_N] \
    RNG_N [dict get $gates RNG_N] VDD [lindex [dict get $lines VDD] end] \
    RESTART [dict get $pins RESTART] RNG [dict get $pins RNG] DUMMY_ON [dict get $pins DUMMY_ON]]
foreach {net x} $ports {
    set y1 [expr {$net in {IREF VDD} ? $pad_y : $net in {HOLD HOLD_N RNG_N} ? $gate_y2 : $pin_up}]
    rect metal3 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] [expr {$y1 + 0.2}]
    box values [expr {$x - 0.2}]um ${bottom}um [expr {$x + 0.2}]um [expr {$bottom + 0.4}]um
    label $net c metal3
}
foreach net {VBN VBC} x0 [list $vbn_x $vbc_x] {
    box values ${x0}um ${bottom}um [expr {$x0 + 1.0}]um [expr {$bottom + 0.4}]um
    label $net c metal3
}

# substrate tap ring on VSS
tap [expr {$ring_left - 1.0}] $bottom [expr {$ring_right + 1.0}] [expr {$bottom + 1.0}]
tap [expr {$ring_left - 1.0}] [expr {$top - 1.0}] [expr {$ring_right + 1.0}] $top
tap [expr {$ring_left - 1.0}] $bottom $ring_left $top
tap $ring_right $bottom [expr {$ring_right + 1.0}] $top
box values [expr {$ring_left - 1.0}]um ${bottom}um ${ring_left}um [expr {$bottom + 1.0}]um
label VSS c metal1

file mkdir build/layout
gds write build/layout/dac_mirror.gds
quit -noprompt
