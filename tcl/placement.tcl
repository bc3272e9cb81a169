namespace eval placement {
    # 1 mV of dVt is about 2.5 % of a unit current (gm/Id about 25/V, low range)
    variable lsb_per_mv 0.025
    # B3 candidates the split search keeps
    variable split_keep 64
    # split found, by size
    variable split_cache [dict create]
    # sites of each net in both placements, by size
    variable site_cache [dict create]
}

# digits only, in decimal: Tcl's own reading takes " 016 " as 14 and 08 as a bad octal, so a regexp
# on the text, then `scan %d` with nothing left over, reads neither
proc placement::Decimal {value what rule} {
    if {![regexp {^[0-9]+$} $value] || [scan $value %d%c v rest] != 1} {
        error "placement: $what '$value' is not a plain decimal integer ($rule)"
    }
    return $v
}

# `string is integer -strict` takes " 016 ", -16, +16 and 0x10, which the digits-only reading then
# rejects
proc placement::size {value} {
    set rule "an even size from 2 to 64, written as plain decimal digits without sign, spaces or leading zero"
    set digits [regexp {^[0-9]+$} $value]
    if {$digits && [string length $value] > 1 && [string index $value 0] eq "0"} {
        error "placement: size '$value' has a leading zero ($rule)"
    }
    if {![string is integer -strict $value] && !$digits} {
        error "placement: size '$value' is not a plain decimal integer ($rule)"
    }
    set v [placement::Decimal $value size $rule]
    if {$v < 2}     { error "placement: size '$value' is below 2 ($rule)" }
    if {$v > 64}    { error "placement: size '$value' is above 64 ($rule)" }
    if {$v % 2 != 0} { error "placement: size '$value' is odd ($rule)" }
    return $v
}

# index in an instance name: leading zeros allowed, so 08 and 09 read as 8 and 9
proc placement::index {value} {
    return [placement::Decimal $value index "row and column indices are decimal digits, such as 08"]
}

# {r c} of xu_RR_CC (a unit, array sites) or xd_RR_CC (a dummy, ring sites, one more each side)
proc placement::site {name {n ""}} {
    if {![regexp {(?i)^(xu|xd)_([^_]+)_([^_]+)$} $name -> kind rr cc]} {
        error "placement: '$name' is not an instance name xu_RR_CC or xd_RR_CC"
    }
    set r [placement::index $rr]
    set c [placement::index $cc]
    if {$n ne ""} {
        set n [placement::size $n]
        set top [expr {[string tolower $kind] eq "xu" ? $n - 1 : $n + 1}]
        if {$r > $top || $c > $top} { error "placement: '$name' lies outside 0..$top" }
    }
    return [list $r $c]
}

# first row 1, 2, n, 3, n-1, 4, ..., n/2+2, n/2+1
proc placement::first_row {n} {
    set n [placement::size $n]
    set f {}
    for {set i 0} {$i < $n} {incr i} {
        if {$i == 0} {
            lappend f 1
        } elseif {$i % 2} {
            lappend f [expr {($i + 3) / 2}]
        } else {
            lappend f [expr {$n + 1 - $i / 2}]
        }
    }
    return $f
}

# g(r, c) = ((f[c] - 1 + r) mod n) + 1: every group holds one unit in each row and each column
proc placement::group {r c n} {
    set f [placement::first_row $n]
    return [expr {(([lindex $f $c] - 1 + $r) % $n) + 1}]
}

# the square, n rows of n groups
proc placement::latin {n} {
    set f [placement::first_row $n]
    set rows {}
    for {set r 0} {$r < $n} {incr r} {
        set row {}
        foreach g $f { lappend row [expr {(($g - 1 + $r) % $n) + 1}] }
        lappend rows $row
    }
    return $rows
}

# switching order: step k turns on the first row's k-th group
proc placement::order {n} {
    return [lrange [placement::first_row $n] 0 end-1]
}

# symbol order 1..n-1, the residual's comparison
proc placement::symbol_order {n} {
    set n [placement::size $n]
    set o {}
    for {set g 1} {$g < $n} {incr g} { lappend o $g }
    return $o
}

# binary (LSB) group, the first row's last
proc placement::lsb_group {n} {
    return [lindex [placement::first_row $n] end]
}

# units of group g, in ascending (r, c) order
proc placement::units {g n} {
    set out {}
    set r 0
    foreach row [placement::latin $n] {
        set c 0
        foreach s $row {
            if {$s == $g} { lappend out [list $r $c] }
            incr c
        }
        incr r
    }
    return $out
}

# coordinates about the array centre, in unit pitches; the gradient serves the benches only
proc placement::xy {r c n} {
    set h [expr {($n - 1) / 2.0}]
    return [list [expr {$c - $h}] [expr {$r - $h}]]
}

# dVt in mV: 0.1 (x cos 30deg + y sin 30deg) + 0.02 (x^2 + y^2) + 0.01 x y
proc placement::dvt_mv {r c n} {
    lassign [placement::xy $r $c $n] x y
    set a [expr {acos(-1) / 6.0}]
    return [expr {0.1 * ($x * cos($a) + $y * sin($a)) + 0.02 * ($x*$x + $y*$y) + 0.01 * $x * $y}]
}

# mean dVt in mV, 0.85 for 16 (the linear and x y terms sum to 0)
proc placement::mean_dvt_mv {n} {
    set m 0.0
    for {set r 0} {$r < $n} {incr r} {
        for {set c 0} {$c < $n} {incr c} { set m [expr {$m + [placement::dvt_mv $r $c $n]}] }
    }
    return [expr {$m / ($n * $n)}]
}

# running x y residual of an order of the n-1 unary groups: x y summed over the units on after each
# step (pitch^2), less the line through step 0 and the last step, as an endpoint line takes it out
# (the architecture gives 367 and 1329)
proc placement::residual {order n} {
    set n [placement::size $n]
    if {[llength $order] != $n - 1} {
        error "placement: an order for size $n lists [expr {$n - 1}] groups, not [llength $order]"
    }
    foreach g $order {
        if {![string is integer -strict $g] || $g < 1 || $g > $n} {
            error "placement: '$g' in the order is not a group 1..$n"
        }
        if {[info exists seen($g)]} { error "placement: group $g appears twice in the order" }
        set seen($g) 1
    }
    set gxy [dict create]
    set r 0
    foreach row [placement::latin $n] {
        set c 0
        foreach g $row {
            lassign [placement::xy $r $c $n] x y
            if {![dict exists $gxy $g]} { dict set gxy $g 0.0 }
            dict set gxy $g [expr {[dict get $gxy $g] + $x * $y}]
            incr c
        }
        incr r
    }
    set sums {}
    set s 0.0
    foreach g $order {
        set s [expr {$s + [dict get $gxy $g]}]
        lappend sums $s
    }
    set steps [llength $sums]
    set residuals {}
    set max 0.0; set max_step 0; set max_sum 0.0
    set k 0
    foreach s $sums {
        incr k
        set e [expr {$s - $k * [lindex $sums end] / double($steps)}]
        lappend residuals $e
        if {abs($e) > $max} { set max [expr {abs($e)}]; set max_step $k }
        if {abs($s) > $max_sum} { set max_sum [expr {abs($s)}] }
    }
    return [dict create sums $sums residuals $residuals max $max max_step $max_step max_sum $max_sum]
}

# combinations of k items of a list, in order
proc placement::Choose {items k} {
    if {$k == 0} { return [list {}] }
    if {[llength $items] < $k} { return {} }
    set out {}
    set first [lindex $items 0]
    foreach rest [placement::Choose [lrange $items 1 end] [expr {$k - 1}]] {
        lappend out [linsert $rest 0 $first]
    }
    return [concat $out [placement::Choose [lrange $items 1 end] $k]]
}

# error of each weight of a split in LSB, against the array's mean dVt m on each unit:
#   e(B) = -lsb_per_mv * sum over the units of B of (dVt - m)
# (a higher threshold is less current); max_code, the split's criterion, is the largest |error| of a
# binary code 0..15
proc placement::split_errors {split n} {
    variable lsb_per_mv
    set m [placement::mean_dvt_mv $n]
    set e [dict create]
    dict for {net units} $split {
        set s 0.0
        foreach u $units { set s [expr {$s - $lsb_per_mv * ([placement::dvt_mv {*}$u $n] - $m)}] }
        dict set e $net $s
    }
    set pos 0.0; set neg 0.0
    dict for {net v} $e {
        if {$net eq "BT"} { continue }
        if {$v > 0} { set pos [expr {$pos + $v}] } else { set neg [expr {$neg - $v}] }
    }
    return [dict create errors $e mean_mv $m max_code [expr {max($pos, $neg)}]]
}

# the 1.1e7 splits of the LSB group are too many for Tcl, so the search is exhaustive over a reduced
# space: the split_keep best of the 12870 B3 by their own |error| (lsort is stable, so ties keep
# their order), each with all 840 splits of the other 8 units, 53760 splits in under a second. The
# smallest largest-code error wins, the first found on a tie. A C program run once over all splits,
# not kept, found the same split. BT is never steered to OUT, so its error enters no code.
proc placement::lsb_split {{n 16}} {
    variable split_cache
    variable split_keep
    variable lsb_per_mv
    set n [placement::size $n]
    if {$n != 16} {
        error "placement: the LSB split is defined for size 16 (the 8-bit DAC), not $n"
    }
    if {[dict exists $split_cache $n]} { return [dict get $split_cache $n] }

    set units [placement::units [placement::lsb_group $n] $n]
    set m [placement::mean_dvt_mv $n]
    set a {}
    foreach u $units { lappend a [expr {-$lsb_per_mv * ([placement::dvt_mv {*}$u $n] - $m)}] }
    set idx {}
    for {set i 0} {$i < [llength $units]} {incr i} { lappend idx $i }

    # B3 candidates by own |error|
    set ranked {}
    foreach b3 [placement::Choose $idx 8] {
        set s 0.0
        foreach i $b3 { set s [expr {$s + [lindex $a $i]}] }
        lappend ranked [list [expr {abs($s)}] $s $b3]
    }
    set ranked [lrange [lsort -real -index 0 $ranked] 0 [expr {$split_keep - 1}]]

    set best ""
    set best_w Inf
    foreach cand $ranked {
        lassign $cand - e3 b3
        set rest {}
        foreach i $idx { if {$i ni $b3} { lappend rest $i } }
        foreach b2 [placement::Choose $rest 4] {
            set e2 0.0
            foreach i $b2 { set e2 [expr {$e2 + [lindex $a $i]}] }
            set rest2 {}
            foreach i $rest { if {$i ni $b2} { lappend rest2 $i } }
            foreach b1 [placement::Choose $rest2 2] {
                set e1 [expr {[lindex $a [lindex $b1 0]] + [lindex $a [lindex $b1 1]]}]
                set last {}
                foreach i $rest2 { if {$i ni $b1} { lappend last $i } }
                foreach {b0 bt} [list [lindex $last 0] [lindex $last 1] [lindex $last 1] [lindex $last 0]] {
                    set e0 [lindex $a $b0]
                    set pos 0.0; set neg 0.0
                    foreach v [list $e3 $e2 $e1 $e0] {
                        if {$v > 0} { set pos [expr {$pos + $v}] } else { set neg [expr {$neg - $v}] }
                    }
                    set w [expr {max($pos, $neg)}]
                    if {$w < $best_w - 1e-12} {
                        set best_w $w
                        set best [list $b3 $b2 $b1 [list $b0] [list $bt]]
                    }
                }
            }
        }
    }
    set split [dict create]
    foreach net {B3 B2 B1 B0 BT} set $best {
        set us {}
        foreach i [lsort -integer $set] { lappend us [lindex $units $i] }
        dict set split $net $us
    }
    dict set split_cache $n $split
    return $split
}

# port the unit at (r, c) drives: Tk (thermometer step k), B3, B2, B1, B0 or BT
proc placement::net {r c n} {
    set n [placement::size $n]
    foreach {v what} [list $r row $c column] {
        if {![string is integer -strict $v] || $v < 0 || $v >= $n} {
            error "placement: $what '$v' is not in 0..[expr {$n - 1}]"
        }
    }
    set g [placement::group $r $c $n]
    set k [lsearch -exact [placement::order $n] $g]
    if {$k >= 0} { return T[expr {$k + 1}] }
    dict for {b us} [placement::lsb_split $n] {
        if {[list $r $c] in $us} { return $b }
    }
    error "placement: unit ($r, $c) is in no net"
}

# nets of the Latin array, n rows of n
proc placement::nets {n} {
    set rows {}
    for {set r 0} {$r < $n} {incr r} {
        set row {}
        for {set c 0} {$c < $n} {incr c} { lappend row [placement::net $r $c $n] }
        lappend rows $row
    }
    return $rows
}

# the comparison placement: row k-1 holds step k, the last row B3, B2, B1, B0, BT
proc placement::sequential {n} {
    set n [placement::size $n]
    set flat {}
    for {set k 1} {$k < $n} {incr k} { lappend flat {*}[lrepeat $n T$k] }
    dict for {b us} [placement::lsb_split $n] { lappend flat {*}[lrepeat [llength $us] $b] }
    set rows {}
    for {set r 0} {$r < $n} {incr r} { lappend rows [lrange $flat [expr {$r*$n}] [expr {$r*$n + $n - 1}]] }
    return $rows
}

# site of the Latin array's unit (r, c) in the sequential placement: same net, same place in it
proc placement::sequential_site {r c n} {
    variable site_cache
    set n [placement::size $n]
    set net [placement::net $r $c $n]
    if {![dict exists $site_cache $n]} {
        set map [dict create]
        foreach layout [list [placement::nets $n] [placement::sequential $n]] which {latin seq} {
            for {set i 0} {$i < $n} {incr i} {
                for {set j 0} {$j < $n} {incr j} {
                    dict lappend map "$which [lindex $layout $i $j]" [list $i $j]
                }
            }
        }
        dict set site_cache $n $map
    }
    set map [dict get $site_cache $n]
    set k [lsearch -exact [dict get $map "latin $net"] [list $r $c]]
    return [lindex [dict get $map "seq $net"] $k]
}

proc placement::ports {n} {
    set p {}
    for {set k 1} {$k < $n} {incr k} { lappend p T$k }
    return [concat $p B3 B2 B1 B0 BT VBN VBC VSS]
}

proc placement::netlist {{n 16}} {
    set n [placement::size $n]
    set ring [expr {$n + 2}]
    set L {}
    lappend L "* This file is generated by `tclsh tcl/placement.tcl write spice/dac_array.spice`. Do not edit it."
    lappend L ".include \"dac_unit.spice\""
    lappend L ""
    lappend L ".subckt dac_array [join [placement::ports $n]]"
    set r 0
    foreach row [placement::nets $n] {
        set c 0
        foreach net $row {
            lappend L [format "xu_%02d_%02d %s VBN VBC VSS dac_unit" $r $c $net]
            incr c
        }
        incr r
    }
    lappend L "* dummy ring, every pin on VSS"
    for {set r 0} {$r < $ring} {incr r} {
        for {set c 0} {$c < $ring} {incr c} {
            if {$r == 0 || $c == 0 || $r == $ring - 1 || $c == $ring - 1} {
                lappend L [format "xd_%02d_%02d VSS VSS VSS VSS dac_unit" $r $c]
            }
        }
    }
    lappend L ".ends dac_array"
    return "[join $L \n]\n"
}

proc placement::write {path} {
    set f [open $path w]
    puts -nonewline $f [placement::netlist 16]
    close $f
}

proc placement::Short {net} {
    return [expr {[string index $net 0] eq "T" ? [string range $net 1 end] : [string tolower $net]}]
}

proc placement::report {{n 16}} {
    variable split_keep
    set n [placement::size $n]
    set L {}
    lappend L "moolat array, $n x $n: net of each unit (k = thermometer step k; b3 b2 b1 b0 bt binary)"
    lappend L [format "%-[expr {3*$n + 4}]s%s" "Latin square" "sequential"]
    foreach lrow [placement::nets $n] srow [placement::sequential $n] {
        set a ""; set b ""
        foreach x $lrow { append a [format %3s [placement::Short $x]] }
        foreach x $srow { append b [format %3s [placement::Short $x]] }
        lappend L "$a    $b"
    }
    lappend L ""
    lappend L "Latin square (groups, as the paper prints it):"
    foreach row [placement::latin $n] {
        set a ""
        foreach g $row { append a [format %3d $g] }
        lappend L $a
    }
    lappend L ""
    lappend L "switching order (group of step 1..[expr {$n - 1}]): [placement::order $n]; binary group [placement::lsb_group $n]"
    lappend L ""
    set split [placement::lsb_split $n]
    set se [placement::split_errors $split $n]
    lappend L "LSB split (group [placement::lsb_group $n]; error against the array mean dVt [format %.3f [dict get $se mean_mv]] mV,\
        1 mV = 2.5% of a unit):"
    dict for {b us} $split {
        set u {}
        foreach rc $us { lappend u "([join $rc {, }])" }
        lappend L [format "  %-2s %2d unit%s error %+.4f LSB: %s" $b [llength $us] [expr {[llength $us] > 1 ? "s," : ", "}] [dict get $se errors $b] [join $u " "]]
    }
    lappend L [format "  largest error of a binary code 0..15: %.4f LSB (reduced exhaustive search, %d B3 candidates)" \
        [dict get $se max_code] $split_keep]
    lappend L ""
    lappend L "running x y residual (pitch^2; sum after each step, less the line through step 0 and step [expr {$n - 1}]):"
    foreach name {"order used" "symbol order"} o [list [placement::order $n] [placement::symbol_order $n]] {
        set res [placement::residual $o $n]
        set s {}
        foreach v [dict get $res residuals] { lappend s [format %.0f $v] }
        lappend L [format "  %-12s largest %.0f at step %d (raw sum largest %.0f): %s" $name \
            [dict get $res max] [dict get $res max_step] [dict get $res max_sum] [join $s " "]]
    }
    return [join $L \n]
}

proc placement::main {argv} {
    set usage "usage: tclsh tcl/placement.tcl write PATH | print"
    switch -- [lindex $argv 0] {
        write {
            if {[llength $argv] != 2} { error $usage }
            placement::write [lindex $argv 1]
        }
        print {
            if {[llength $argv] != 1} { error $usage }
            puts [placement::report 16]
        }
        default { error $usage }
    }
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {placement::main $::argv} msg]} {
        puts stderr $msg
        exit 1
    }
}
