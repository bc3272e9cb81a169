source [file join [file dirname [info script]] .. tcl bench.tcl]

# the step runs from 1.8 V at every corner and leaves the corner's own vdd unused. The shared
# procedures (the settled point, the drivers) take their supply from SIGNOFF_VDD, so it
# is set to 1.8 V here.
set ::env(SIGNOFF_VDD) 1.8
set dip 1.6

# VDD and DUMP fall at t0 and rise again at t1, each edge taking 1 us; times in s
set t0 1e-6
set edge 1e-6
set hold 40e-6
set tail 50e-6
# VBN's time constant is about 4 us: tmax at 1 % of it
set tmax 40n
# a settling must leave at least this much of its window inside the band
set quiet 10e-6

bench::main {
    set dir [bench::env SIGNOFF_DIR]
    set v [bench::vdd]
    set t1 [expr {$t0 + $edge + $hold}]
    set back [expr {$t1 + $edge}]
    set stop [expr {$back + $tail}]
    set supply [format "pwl(0 %g %g %g %g %g %g %g %g %g)" $v $t0 $v [expr {$t0 + $edge}] $dip $t1 $dip $back $v]
    set dclog [bench::settled supply_dc 255]

    foreach range {high low} level {1 0} {
        lassign [bench::echoed $dclog i_$range] fin
        if {$fin <= 0} { error "supply: code 255 sinks $fin A at $range range" }
        set lsb [expr {$fin / 255.0}]

        # IREF comes from outside, so its source keeps its own 1.8 V supply; the logic's high inputs
        # follow the supply, as a driver on the same rail would
        set lines [list [bench::head "supply: VDD and DUMP 1.8 V to $dip V and back, code 255, $range range" tran] \
            "vdd vdd 0 $supply" "vdump dump 0 $supply" [bench::reference $v] \
            "xdut vdd 0 dump out iref range le pd d7 d6 d5 d4 d3 d2 d1 d0 moolat" [bench::tia_load] \
            [bench::driven pd 0]]
        for {set b 0} {$b < 8} {incr b} { lappend lines [bench::driven d$b $supply] }
        lappend lines [bench::driven le $supply] [bench::driven range [expr {$level ? $supply : 0}]] \
            [bench::decoder_gmin]

        set deck $dir/supply_$range.sp
        bench::write $deck [join [list {*}$lines ".control" "set num_threads=1" "set wr_singlescale" \
            "set wr_vecnames" {*}[bench::gradient] "save vload#branch xdut.vbn" "tran 1n $stop 0 $tmax" \
            "wrdata $dir/supply_$range.data vload#branch xdut.vbn" "rusage totiter tranpoints" ".endc" ".end"] \n]
        bench::check_readback [bench::ngspice $deck] [bench::shifts latin] latin
        set cols [bench::read_data $dir/supply_$range.data]
        set time [dict get $cols time]
        if {[lindex $time end] < 0.99 * $stop} { error "supply: the transient of $range range stopped early" }
        set sunk [bench::sunk [dict get $cols vload#branch]]

        set worst 0.0
        set held ""
        foreach t $time i $sunk {
            if {$t >= $t0} { set worst [expr {max($worst, abs($i - $fin))}] }
            if {$held eq "" && $t >= $t1} { set held [expr {$i - $fin}] }
        }
        set recover [bench::settle $time $sunk $back $stop $fin [expr {0.5 * $lsb}]]
        if {$recover > $tail - $quiet} { error "supply: $range range did not settle after the return edge" }
        dict set out $range [dict create step [expr {$worst / $lsb}] held [expr {$held / $lsb}] \
            recover [expr {1e6 * $recover}]]
    }
    foreach range {high low} { bench::figure supply_step_lsb_$range [dict get $out $range step] }
    foreach range {high low} { bench::figure supply_recover_${range}_us [dict get $out $range recover] }
    foreach range {high low} { bench::figure supply_held_lsb_$range [dict get $out $range held] }
    bench::figure gradient_units [dict size [bench::units]] %d
}
