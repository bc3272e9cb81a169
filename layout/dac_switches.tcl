source layout/procs.tcl

# lengths in um, devices centred on y = 0 with W along y; at l 0.2 the generator's fingers are 0.49
# apart, and a device of nf fingers is 0.78 + (nf - 1) * 0.49 wide
set pitch 0.49
set south -2.0
set tap_y0 1.0
set tap_y1 1.5
set out_y0 2.0
set out_y1 2.8
set dump_y0 3.2
set dump_y1 4.0
set s_y0 4.4
set north 4.8
set bar_w 0.28
set bar_gap 0.2
set pair_gap 0.4
set device_gap 0.4

# the groups in port order: S pin, out gate, dump gate, units
set groups {}
for {set k 1} {$k <= 15} {incr k} { lappend groups [list T$k SW[expr {$k - 1}] SW_N[expr {$k - 1}] 16] }
lappend groups {B3 SW18 SW_N18 8} {B2 SW17 SW_N17 4} {B1 SW16 SW_N16 2} {B0 SW15 SW_N15 1} {BT VSS VDD 1}

# one 0.42 um finger a unit, the widest that B0 allows, so every pair runs at one current density
foreach units {1 2 4 8 16} {
    device dac_switch_$units 0.42 0.2 [list nf $units]
}

proc half_width {units} { return [expr {0.39 + ($units - 1) * 0.245}] }

# under 0.26 um of length the generator puts the gate contacts of even fingers at the bottom and
# those of odd fingers at the top, and a single finger gets both, so metal-1 straps join them to a
# bar on the given side that runs down to the gate pin
proc gate {xc units side bottom top} {
    global bar_w bar_gap pitch
    set hw [half_width $units]
    if {$side eq "left"} {
        set x1 [expr {$xc - $hw - $bar_gap}]
        set x0 [expr {$x1 - $bar_w}]
    } else {
        set x0 [expr {$xc + $hw + $bar_gap}]
        set x1 [expr {$x0 + $bar_w}]
    }
    rect metal1 $x0 $bottom $x1 $top
    set first [expr {$xc - $hw + 0.39}]
    foreach row {bottom top} y0 {-0.6 0.37} {
        set fingers {}
        for {set j 0} {$j < $units} {incr j} {
            if {$units == 1 || ($row eq "bottom") == ($j % 2 == 0)} { lappend fingers [expr {$first + $j * $pitch}] }
        }
        set xs [concat $x0 $x1 [lmap f $fingers {expr {$f - 0.145}}] [lmap f $fingers {expr {$f + 0.145}}]]
        rect metal1 [tcl::mathfunc::min {*}$xs] $y0 [tcl::mathfunc::max {*}$xs] [expr {$y0 + 0.23}]
    }
    return [list $x0 $x1]
}

load dac_switches -silent
set x 0.0
set s_strips {}
foreach group $groups {
    lassign $group s gate_out gate_dump units
    set name [string tolower $s]
    set hw [half_width $units]
    set xo [expr {$x + $bar_w + $bar_gap + $hw}]
    set xd [expr {$xo + 2 * $hw + $device_gap}]
    place dac_switch_$units xmo_$name $xo 0
    place dac_switch_$units xmd_$name $xd 0

    # gates: BT's out switch is tied to the tap above it, every other gate goes to the south edge
    foreach xc [list $xo $xd] side {left right} pin [list $gate_out $gate_dump] {
        if {$pin eq "VSS"} {
            gate $xc $units $side -0.6 $tap_y1
            continue
        }
        lassign [gate $xc $units $side $south 0.6] x0 x1
        box values ${x0}um ${south}um ${x1}um [expr {$south + 0.3}]um
        label $pin c metal1
    }

    # even strips are drains, odd strips the shared source
    set sources {}
    foreach xc [list $xo $xd] y0 [list $out_y0 $dump_y0] y1 [list $out_y1 $dump_y1] {
        set yc [expr {($y0 + $y1) / 2}]
        for {set i 0} {$i <= $units} {incr i} {
            set sx [expr {$xc - $hw + 0.145 + $i * $pitch}]
            strip_via $sx 0
            if {$i % 2} {
                rect metal2 [expr {$sx - 0.13}] 0 [expr {$sx + 0.13}] $north
                lappend sources $sx
            } else {
                rect metal2 [expr {$sx - 0.13}] 0 [expr {$sx + 0.13}] $yc
                via via2 [expr {$sx - 0.14}] [expr {$yc - 0.14}] [expr {$sx + 0.14}] [expr {$yc + 0.14}]
            }
        }
    }
    set s0 [expr {[tcl::mathfunc::min {*}$sources] - 0.13}]
    set s1 [expr {[tcl::mathfunc::max {*}$sources] + 0.13}]
    rect metal2 $s0 $s_y0 $s1 $north
    box values ${s0}um [expr {$north - 0.3}]um ${s1}um ${north}um
    label $s c metal2

    set x [expr {$xd + $hw + $bar_gap + $bar_w + $pair_gap}]
}

# buses and the substrate tap along the row
set west -1.0
set east [expr {$x + 0.6}]
rect metal3 $west $out_y0 $east $out_y1
rect metal3 $west $dump_y0 $east $dump_y1
tap $west $tap_y0 $east $tap_y1
foreach net {OUT DUMP} y0 [list $out_y0 $dump_y0] y1 [list $out_y1 $dump_y1] {
    box values ${west}um ${y0}um [expr {$west + 0.8}]um ${y1}um
    label $net c metal3
}
box values ${west}um ${tap_y0}um [expr {$west + 0.8}]um ${tap_y1}um
label VSS c metal1

file mkdir build/layout
gds write build/layout/dac_switches.gds
quit -noprompt
