source [file join [file dirname [info script]] .. tcl bench.tcl]
source [file join [file dirname [info script]] .. tcl spectrum.tcl]

# a coherent record: 41 cycles (a prime) in 4096 updates at 100 kS/s, 1000.98 Hz
set updates 4096
set cycles 41
set period 10e-6

proc codes {} {
    set out {}
    for {set n 0} {$n < $::updates} {incr n} {
        lappend out [expr {round(127.5 + 127.5 * sin(2 * acos(-1) * $::cycles * $n / $::updates))}]
    }
    return $out
}

# each bit a step at the start of its update, with the 1 ns edge of the other benches
proc sources {codes vdd} {
    set lines {}
    for {set b 0} {$b < 8} {incr b} {
        set last [expr {([lindex $codes 0] >> $b) & 1}]
        set points [list 0 [expr {$last * $vdd}]]
        set n 0
        foreach code $codes {
            set bit [expr {($code >> $b) & 1}]
            if {$bit != $last} {
                lappend points [format %.9e [expr {$n * $::period}]] [expr {$last * $vdd}] \
                    [format %.9e [expr {$n * $::period + 1e-9}]] [expr {$bit * $vdd}]
                set last $bit
            }
            incr n
        }
        lappend lines [bench::driven d$b "pwl([join $points])"]
    }
    return [join $lines \n]
}

bench::main {
    set dir [bench::env SIGNOFF_DIR]
    set vdd [bench::vdd]
    set blocks [bench::block_run sfdr_blocks]

    # read at the end of each update, the instant before the next edge
    set stop [expr {$updates * $period}]
    set ctl [list "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "save vload#branch"]
    foreach range {high low} level [list $vdd 0] {
        lappend ctl "alter vrange dc = $level" "tran $period $stop" "linearize vload#branch" \
            "wrdata $dir/sfdr_$range.data vload#branch" "destroy all"
    }
    set deck "$dir/sfdr.sp"
    bench::write $deck [join [list [bench::head "sfdr: the Verilog-A model, a full-scale sine of $cycles cycles in $updates updates" tran] \
        [bench::model_card $blocks] [bench::model_dut] [bench::tia_load] [sources [codes] $vdd] \
        [bench::driven range $vdd] ".control" {*}$ctl ".endc" ".end"] \n]
    bench::ngspice $deck

    set pass 1
    foreach range {high low} {
        set i [bench::sunk [dict get [bench::read_data $dir/sfdr_$range.data] vload#branch]]
        if {[llength $i] != $updates + 1} { error "sfdr: [llength $i] points at the update rate, not [expr {$updates + 1}]" }
        set record [lrange $i 1 end]
        set r [spectrum::sfdr $record $cycles]
        spectrum::write $dir/sfdr_$range.spectrum $record $cycles [expr {1.0 / $period}]
        dict set res $range $r
        if {[dict get $r sfdr_dbc] < 50} { set pass 0 }
    }
    bench::figure pass $pass %d
    foreach range {high low} { bench::figure sfdr_dbc_$range [dict get $res $range sfdr_dbc] %.2f }
    foreach range {high low} { bench::figure spur_bin_$range [dict get $res $range spur_bin] %d }
}
