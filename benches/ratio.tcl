source [file join [file dirname [info script]] .. tcl bench.tcl]

bench::main {
    foreach range {high low} level {1 0} {
        set log [bench::decoder_op ratio_$range 255 $level [list "let fs = -vload#branch" "echo figure fs \$&fs"]]
        dict set fs $range [lindex [bench::echoed $log fs] 0]
    }
    if {[dict get $fs low] <= 0} { error "ratio: low-range full scale is [dict get $fs low] A" }
    bench::figure fs_ratio [expr {[dict get $fs high] / [dict get $fs low]}]
    bench::figure fs_high_ua [expr {1e6 * [dict get $fs high]}]
    bench::figure fs_low_ua [expr {1e6 * [dict get $fs low]}]
    bench::figure gradient_units [dict size [bench::units]] %d
}
