package require tcltest 2.5
namespace import ::tcltest::*
# files the tests make go to a folder of their own
set testdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] moolat-tests-[pid]]
file mkdir $testdir
configure -tmpdir $testdir

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl placement.tcl]

# rows of a whitespace-separated table, '#' lines skipped
proc read_table {path} {
    set f [open $path]
    set rows {}
    foreach line [split [read $f] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        lappend rows [regexp -all -inline {\S+} $line]
    }
    close $f
    return $rows
}

# "" when every row and every column holds each group 1..n once, else what is wrong
proc latin_fault {rows n} {
    set all {}
    for {set g 1} {$g <= $n} {incr g} { lappend all $g }
    if {[llength $rows] != $n} { return "[llength $rows] rows" }
    for {set i 0} {$i < $n} {incr i} {
        set row [lindex $rows $i]
        set col {}
        foreach r $rows { lappend col [lindex $r $i] }
        if {[lsort -integer $row] ne $all} { return "row $i: $row" }
        if {[lsort -integer $col] ne $all} { return "column $i: $col" }
    }
    return ""
}

# placement::size's error, or accepted
proc size_error {value} {
    if {[catch {placement::size $value} msg]} { return $msg }
    return "accepted $msg"
}

# instance name to first node
proc instances {text prefix} {
    set out [dict create]
    foreach line [split $text \n] {
        if {[regexp "^(${prefix}_\\d\\d_\\d\\d)\\s+(\\S+)" $line -> name node]} {
            if {[dict exists $out $name]} { dict set out $name DUPLICATE } else { dict set out $name $node }
        }
    }
    return $out
}

test placement-first-row-16 {first row for 16, as the specification prints it} -body {
    placement::first_row 16
} -result {1 2 16 3 15 4 14 5 13 6 12 7 11 8 10 9}

test placement-first-row-small {first row 1, 2, n, 3, n-1, ..., n/2+2, n/2+1 for 2, 4, 8} -body {
    list [placement::first_row 2] [placement::first_row 4] [placement::first_row 8]
} -result {{1 2} {1 2 4 3} {1 2 8 3 7 4 6 5}}

test placement-square-paper {the square for 16 equals the paper's printed square (tests/fixtures)} -body {
    set paper [read_table [file join $root tests fixtures latin-square-16-from-the-paper.txt]]
    expr {$paper eq [placement::latin 16] ? "equal" : "differs"}
} -result equal

foreach n {2 4 16 32 64} {
    test placement-one-per-row-column-$n "every group once in each row and each column, n = $n" -body {
        latin_fault [placement::latin $n] $n
    } -result ""
}

test placement-group-units-16 {every group of 16 has 16 units, rows 0..15 and columns 0..15 once each} -body {
    set bad {}
    for {set g 1} {$g <= 16} {incr g} {
        set us [placement::units $g 16]
        set rs [lsort -integer [lmap u $us {lindex $u 0}]]
        set cs [lsort -integer [lmap u $us {lindex $u 1}]]
        if {[llength $us] != 16 || $rs ne [lsort -integer [lsearch -all [lrepeat 16 x] x]]
                || $cs ne [lsort -integer [lsearch -all [lrepeat 16 x] x]]} { lappend bad $g }
    }
    set bad
} -result {}

test placement-order-16 {switching order: the first row but its last group; the last (9) is binary} -body {
    list [placement::order 16] [placement::lsb_group 16]
} -result {{1 2 16 3 15 4 14 5 13 6 12 7 11 8 10} 9}

# rejected sizes and garbled input, design review R5

foreach {tag value pattern} {
    odd-15      15       {*size '15' is odd*}
    zero        0        {*size '0' is below 2*}
    one         1        {*size '1' is below 2*}
    above-66    66       {*size '66' is above 64*}
    huge        100000   {*size '100000' is above 64*}
    wraps       4294967312 {*size '4294967312' is above 64*}
    very-long   99999999999999999999 {*size '99999999999999999999' is above 64*}
    octal-08    08       {*size '08' has a leading zero*}
    spaced-016  { 016 }  {*size ' 016 ' is not a plain decimal integer*}
    leading-016 016      {*size '016' has a leading zero*}
    hex-0x10    0x10     {*size '0x10' is not a plain decimal integer*}
    empty       {}       {*size '' is not a plain decimal integer*}
    exp-1e1     1e1      {*size '1e1' is not a plain decimal integer*}
    real-16.0   16.0     {*size '16.0' is not a plain decimal integer*}
    word        sixteen  {*size 'sixteen' is not a plain decimal integer*}
    minus-16    -16      {*size '-16' is not a plain decimal integer*}
    plus-16     +16      {*size '+16' is not a plain decimal integer*}
    list-16-16  {16 16}  {*size '16 16' is not a plain decimal integer*}
} {
    test placement-reject-$tag "size '$value' is rejected with the value and the rule" -body {
        set m [size_error $value]
        list [string match $pattern $m] [string match "*even size from 2 to 64*" $m]
    } -result {1 1}
}

test placement-accept-sizes {plain even sizes 2..64 are accepted as numbers} -body {
    lmap v {2 4 12 16 32 64} {placement::size $v}
} -result {2 4 12 16 32 64}

test placement-reject-through-commands {every command checks its size} -body {
    lmap cmd {first_row latin order lsb_group} {
        expr {[catch {placement::$cmd 08} m] && [string match "*leading zero*" $m]}
    }
} -result {1 1 1 1}

# indices as written in names, design review R2 (08 and 09)

test placement-index-08-09 {xu_08_09 reads as row 8, column 9} -body {
    list [placement::site xu_08_09] [placement::index 08] [placement::index 09] [placement::site xd_17_00 16]
} -result {{8 9} 8 9 {17 0}}

test placement-index-rejects {indices with a sign, space, hex or nothing are rejected} -body {
    lmap v {-1 { 8} 0x8 {} 8.0 +9} {
        expr {[catch {placement::index $v} m] && [string match "*index '$v' is not a plain decimal integer*" $m]}
    }
} -result {1 1 1 1 1 1}

test placement-site-outside {a unit name outside the array is rejected} -body {
    list [catch {placement::site xu_16_00 16} m] $m
} -result {1 {placement: 'xu_16_00' lies outside 0..15}}

test placement-net-08-09 {the netlist's xu_08_09 drives the net of unit (8, 9)} -body {
    set inst [instances [placement::netlist 16] xu]
    # by hand: f[9] = 6, group ((6 - 1 + 8) mod 16) + 1 = 14, the 7th of the first row: T7.
    list [dict get $inst xu_08_09] [placement::net 8 9 16] [placement::group 8 9 16]
} -result {T7 T7 14}

test placement-split-sizes {B3 B2 B1 B0 BT hold 8 4 2 1 1 units} -body {
    dict map {b us} [placement::lsb_split 16] {llength $us}
} -result {B3 8 B2 4 B1 2 B0 1 BT 1}

test placement-split-from-lsb-group {every unit of the split is from group 9, none twice, all 16 used} -body {
    set all {}
    dict for {b us} [placement::lsb_split 16] { lappend all {*}$us }
    set groups [lsort -unique [lmap u $all {placement::group {*}$u 16}]]
    list $groups [llength $all] [llength [lsort -unique $all]] \
        [expr {[lsort $all] eq [lsort [placement::units 9 16]]}]
} -result {9 16 16 1}

test placement-split-criterion {the split's largest binary-code error is below 0.0045 LSB} -body {
    # a C program run once over all 10810800 splits, not kept, found 0.00419 LSB as the smallest
    # largest-code error, with this same split
    set e [placement::split_errors [placement::lsb_split 16] 16]
    list [expr {[dict get $e max_code] < 0.0045}] [format %.3f [dict get $e mean_mv]]
} -result {1 0.850}

test placement-split-other-size {the split is defined for 16 only} -body {
    list [catch {placement::lsb_split 32} m] $m
} -result {1 {placement: the LSB split is defined for size 16 (the 8-bit DAC), not 32}}

# gradient and residual, design review R11

test placement-dvt-corner {dVt at (0, 0) and the array's mean, by hand} -body {
    # x = y = -7.5: 0.1 (-7.5 cos 30 - 7.5 sin 30) + 0.02 x 112.5 + 0.01 x 56.25 = 1.78798 mV.
    set m 0.0
    for {set r 0} {$r < 16} {incr r} { for {set c 0} {$c < 16} {incr c} { set m [expr {$m + [placement::dvt_mv $r $c 16]}] } }
    list [format %.5f [placement::dvt_mv 0 0 16]] [format %.5f [expr {$m / 256}]]
} -result {1.78798 0.85000}

test placement-group-sums {every group: linear sum 0, x^2 + y^2 sum 680 pitch^2; x y not equal} -body {
    set bad {}
    set xys {}
    for {set g 1} {$g <= 16} {incr g} {
        set sx 0.0; set sy 0.0; set sq 0.0; set sxy 0.0
        foreach u [placement::units $g 16] {
            lassign [placement::xy {*}$u 16] x y
            set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]
            set sq [expr {$sq + $x*$x + $y*$y}]; set sxy [expr {$sxy + $x*$y}]
        }
        if {abs($sx) > 1e-9 || abs($sy) > 1e-9 || abs($sq - 680) > 1e-9} { lappend bad $g }
        lappend xys [format %.0f $sxy]
    }
    list $bad $xys
} -result {{} {32 136 208 248 256 232 176 88 -32 -136 -208 -248 -256 -232 -176 -88}}

test placement-residual-order-used {running x y residual of the order used: 367 pitch^2 at step 8} -body {
    set r [placement::residual [placement::order 16] 16]
    list [format %.0f [dict get $r max]] [dict get $r max_step] [format %.0f [dict get $r max_sum]]
} -result {367 8 384}

test placement-residual-symbol-order {running x y residual of symbol order 1..15: 1329 pitch^2} -body {
    set r [placement::residual [placement::symbol_order 16] 16]
    list [format %.0f [dict get $r max]] [dict get $r max_step] [format %.0f [dict get $r max_sum]]
} -result {1329 8 1376}

test placement-residual-bad-order {an order with a repeated group is rejected} -body {
    list [catch {placement::residual {1 1 2 3 4 5 6 7 8 9 10 11 12 13 14} 16} m] $m
} -result {1 {placement: group 1 appears twice in the order}}

test placement-sequential-rows {sequential: row k-1 is Tk; the last row B3 x8, B2 x4, B1 x2, B0, BT} -body {
    set rows [placement::sequential 16]
    set bad {}
    for {set k 1} {$k < 16} {incr k} {
        if {[lindex $rows [expr {$k - 1}]] ne [lrepeat 16 T$k]} { lappend bad $k }
    }
    list $bad [lindex $rows 15]
} -result {{} {B3 B3 B3 B3 B3 B3 B3 B3 B2 B2 B2 B2 B1 B1 B0 BT}}

test placement-sequential-site {sequential_site maps the 256 units onto the 256 sites, net kept} -body {
    set sites {}
    set bad 0
    set seq [placement::sequential 16]
    for {set r 0} {$r < 16} {incr r} {
        for {set c 0} {$c < 16} {incr c} {
            set s [placement::sequential_site $r $c 16]
            lappend sites $s
            if {[lindex $seq {*}$s] ne [placement::net $r $c 16]} { incr bad }
        }
    }
    # by hand: (0, 15) is group 9, the first unit of B2 in (r, c) order, so the first B2 site (15, 8);
    # (5, 3) is group 8 = step 14, the unit of row 5, so site (13, 5).
    list [llength [lsort -unique $sites]] $bad [placement::sequential_site 0 15 16] [placement::sequential_site 5 3 16]
} -result {256 0 {15 8} {13 5}}

test placement-netlist-units {256 xu_ lines, each (r, c) once, on the nets 16 x T1..T15, 8/4/2/1/1 on B} -body {
    set inst [instances [placement::netlist 16] xu]
    set count [dict create]
    dict for {name net} $inst { dict incr count $net }
    set sites [lsort -unique [lmap name [dict keys $inst] {placement::site $name 16}]]
    list [dict size $inst] [llength $sites] [lsort -dictionary -stride 2 $count]
} -result {256 256 {B0 1 B1 2 B2 4 B3 8 BT 1 T1 16 T2 16 T3 16 T4 16 T5 16 T6 16 T7 16 T8 16 T9 16 T10 16 T11 16 T12 16 T13 16 T14 16 T15 16}}

test placement-netlist-dummies {68 dummies, all on VSS, on the ring of the 18 x 18 sites} -body {
    set text [placement::netlist 16]
    set inst [instances $text xd]
    set off 0
    dict for {name net} $inst {
        lassign [placement::site $name 16] r c
        if {!($r == 0 || $c == 0 || $r == 17 || $c == 17)} { incr off }
    }
    list [dict size $inst] $off [regexp -all -line {^xd_\d\d_\d\d VSS VSS VSS VSS dac_unit$} $text]
} -result {68 0 68}

test placement-netlist-shape {header says generated, by which command, not to edit; include; ports} -body {
    set lines [split [placement::netlist 16] \n]
    set head [join [lrange $lines 0 1] " "]
    list [string match "*generated by `tclsh tcl/placement.tcl write spice/dac_array.spice`*" $head] \
        [string match "*Do not edit*" $head] \
        [expr {{.include "dac_unit.spice"} in $lines}] \
        [expr {".subckt dac_array T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 B3 B2 B1 B0 BT VBN VBC VSS" in $lines}] \
        [expr {".ends dac_array" in $lines}] \
        [regexp -all -line {^xu_\d\d_\d\d \S+ VBN VBC VSS dac_unit$} [join $lines \n]]
} -result {1 1 1 1 1 256}

test placement-netlist-committed {spice/dac_array.spice is what the writer writes now} -body {
    set f [open [file join $root spice dac_array.spice]]
    set text [read $f]
    close $f
    expr {$text eq [placement::netlist 16] ? "up to date" : "differs: run tclsh tcl/placement.tcl write spice/dac_array.spice"}
} -result {up to date}

test placement-command-write {`tclsh tcl/placement.tcl write PATH` writes the netlist} -setup {
    set tmp [makeFile {} dac_array_test.spice]
} -body {
    exec [info nameofexecutable] [file join $root tcl placement.tcl] write $tmp
    set f [open $tmp]
    set text [read $f]
    close $f
    expr {$text eq [placement::netlist 16]}
} -cleanup {
    removeFile dac_array_test.spice
} -result 1

test placement-command-print {`print` shows both placements, the split and both residuals} -body {
    set out [exec [info nameofexecutable] [file join $root tcl placement.tcl] print]
    list [string match "*Latin square*sequential*" $out] [string match "*B3  8 units*BT  1 unit*" $out] \
        [regexp {order used +largest 367 } $out] [regexp {symbol order +largest 1329 } $out]
} -result {1 1 1 1}

test placement-command-usage {an unknown command exits non-zero with the usage} -body {
    list [catch {exec [info nameofexecutable] [file join $root tcl placement.tcl] writ} m] [string match "*usage:*" $m]
} -result {1 1}

test placement-sourced-quiet {sourced by another script, it prints nothing and writes nothing} -setup {
    set script [makeFile [list source [file join $root tcl placement.tcl]]\n[list puts [list sourced [info commands ::placement::latin]]] sourcing.tcl]
} -body {
    set out [exec [info nameofexecutable] $script write [file join [temporaryDirectory] should-not-exist.spice]]
    list $out [file exists [file join [temporaryDirectory] should-not-exist.spice]]
} -cleanup {
    removeFile sourcing.tcl
} -result {{sourced ::placement::latin} 0}

cleanupTests
file delete -force $testdir
