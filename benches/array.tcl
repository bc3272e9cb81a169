source [file join [file dirname [info script]] .. tcl bench.tcl]
set bench::array xarr

# the sunk current of the 19 switched groups and BT, each into its own 0.6 V source
set groups [dict keys $bench::weights]

# code c: the first c >> 4 thermometer groups, then B3..B0 by the low bits
proc transfer {current} {
    set out {}
    for {set c 0} {$c < 256} {incr c} {
        set i 0.0
        for {set k 1} {$k <= ($c >> 4)} {incr k} { set i [expr {$i + [dict get $current t$k]}] }
        foreach bit {0 1 2 3} {
            if {($c >> $bit) & 1} { set i [expr {$i + [dict get $current b$bit]}] }
        }
        lappend out $i
    }
    return $out
}

bench::main {
    set dir [bench::env SIGNOFF_DIR]
    set vdd [bench::vdd]
    set lines [list [bench::head "array: the drawn array alone, groups at 0.6 V" dc] \
        "xarr [join $groups] vbn vbc 0 dac_array" "vdd vdd 0 $vdd"]
    foreach g $groups { lappend lines "v$g $g 0 0.6" }
    # VBC as dac_bias makes it: a copy of the cascode carrying 30 unit currents
    # VBN: the loop that holds the array's 256 units at the nominal unit current (vunit, in uA)
    set sunk [join [lmap g $groups {format "i(v%s)" $g}] " + "]
    lappend lines "vunit unit 0 0.125" "ibc 0 vbc 3.75u" \
        "xbc vbc vbc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58" \
        "bvbn vbn 0 v = 0.45 + 1e7 * (256e-6 * v(unit) + $sunk)" ".nodeset v(vbn)=0.45"
    set ctl [list "set num_threads=1" {*}[bench::gradient]]
    foreach range {high low} unit {0.125 0.03125} {
        lappend ctl "alter vunit dc = $unit" "alter ibc dc = [expr {30e-6 * $unit}]" "op"
        foreach g $groups { lappend ctl "let i = -v$g#branch" "echo figure ${range}_$g \$&i" }
        lappend ctl "let i = v(vbn)" "echo figure ${range}_vbn \$&i"
    }
    set deck "$dir/array.sp"
    bench::write $deck [join [concat $lines ".control" $ctl ".endc" ".end"] \n]
    set log [bench::ngspice $deck]
    set units [bench::check_readback $log [bench::shifts latin] latin]
    foreach range {high low} {
        set current [dict create]
        foreach g $groups { dict set current $g [lindex [bench::echoed $log ${range}_$g] 0] }
        set unit [expr {[tcl::mathop::+ {*}[dict values $current]] / 256}]
        dict set res $range [linearity::extract [transfer $current] 8]
        dict set res $range unit $unit
    }
    # inl_lsb keeps one name for both ranges: the array_inl row reads it
    foreach range {high low} { bench::figure inl_lsb [dict get $res $range max_inl] }
    foreach range {high low} { bench::figure dnl_lsb_$range [dict get $res $range max_dnl] }
    foreach range {high low} { bench::figure unit_na_$range [expr {1e9 * [dict get $res $range unit]}] }
    set coupling [bench::coupling [bench::slurp [bench::env SIGNOFF_NETLIST]] dac_array vbn $groups]
    bench::figure vbn_group_ff [expr {1e15 * $coupling}]
    bench::figure gradient_units $units %d
}
