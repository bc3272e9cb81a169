source [file join [file dirname [info script]] .. tcl bench.tcl]

# one unit a switched group, the first in (r, c) order
proc probes {} {
    set pick [dict create]
    dict for {rc unit} [bench::units] {
        set net [string tolower [placement::net {*}$rc 16]]
        if {$net ne "bt" && ![dict exists $pick $net]} { dict set pick $net $unit }
    }
    return $pick
}

# S, N and both vdsat of each probe; one save serves every analysis of the deck
proc headroom_saves {pick} {
    set v {vout#branch}
    dict for {net unit} $pick {
        lappend v xdut.$net xdut.xarr.[dict get $unit n] \
            [bench::device [dict get $unit m1] vdsat] [bench::device [dict get $unit m2] vdsat]
    }
    return "save [join $v]"
}

proc headroom_lines {tag pick} {
    set lines {}
    dict for {net unit} $pick {
        lappend lines "let s = v(xdut.$net)" "let nn = v(xdut.xarr.[dict get $unit n])" \
            "let d1 = [bench::device [dict get $unit m1] vdsat]" \
            "let d2 = [bench::device [dict get $unit m2] vdsat]" \
            "echo headroom $tag $net \$&s \$&nn \$&d1 \$&d2"
    }
    return $lines
}

# code 255, OUT swept 0.35-1.2 V in 10 mV steps, each range; a sweep takes the decoder's stand-in
bench::main {
    set dir [bench::env SIGNOFF_DIR]
    set pick [probes]
    foreach range {high low} level {1 0} {
        set log [bench::decoder_deck compliance_$range dc 255 $level [list "vout out 0 0.35"] \
            [list [headroom_saves $pick] "dc vout 0.35 1.2 0.01" "wrdata $dir/compliance_$range.data vout#branch" \
                "destroy all" "alter vout dc = 0.35" "op" {*}[headroom_lines low $pick] \
                "alter vout dc = 1.2" "op" {*}[headroom_lines high $pick] \
                "alter vout dc = 0.6" "op" "let fs = -vout#branch" "echo figure fs06 \$&fs"] stand-in [bench::sweep_init]]
        # the DAC sinks what the source delivers, so vout#branch is negative
        set i [bench::sunk [dict get [bench::read_data $dir/compliance_$range.data] vout#branch]]
        if {[llength $i] != 86} { error "compliance: [llength $i] points in the sweep, not 86" }
        set lsb [expr {[lindex [bench::echoed $log fs06] 0] / 255.0}]
        if {$lsb <= 0} { error "compliance: full scale at 0.6 V is [expr {255 * $lsb}] A" }
        set di [expr {[lindex $i 1] - [lindex $i 0]}]
        if {$di == 0} { error "compliance: no change of full scale over the first step: Rout not measurable" }
        set m1 1e9; set m2 1e9; set sm 1e9; set count 0
        foreach line [split [bench::slurp $log] \n] {
            if {![regexp {^headroom (low|high) (\S+) (\S+) (\S+) (\S+) (\S+)} $line -> tag net s nn d1 d2]} continue
            incr count
            if {$tag eq "low"} {
                set m1 [expr {min($m1, 1e3 * ($nn - $d1 - 0.1))}]
                set m2 [expr {min($m2, 1e3 * ($s - $nn - $d2 - 0.06))}]
            } else {
                set sm [expr {min($sm, 1e3 * ($s - ($d1 + 0.1) - ($d2 + 0.06) - 0.05))}]
            }
        }
        if {$count != 2 * [dict size $pick] || [dict size $pick] != 19} {
            error "compliance: $count headroom lines for [dict size $pick] groups"
        }
        dict set out $range [dict create shift [expr {([tcl::mathfunc::max {*}$i] - [tcl::mathfunc::min {*}$i]) / $lsb}] \
            rout [expr {255 * 0.01 / $di / 1e9}] m1 $m1 m2 $m2 sm $sm]
    }
    # the row is the high range's; the low range is printed beside it
    bench::figure fs_shift_lsb [dict get $out high shift]
    bench::figure fs_shift_low_lsb [dict get $out low shift]
    foreach {figure key} {unit_rout_gohm rout m1_margin_mv m1 m2_margin_mv m2 s_margin_mv sm} {
        foreach range {high low} { bench::figure ${figure}_$range [dict get $out $range $key] }
    }
    bench::figure gradient_units [dict size [bench::units]] %d
}
