source [file join [file dirname [info script]] .. tcl bench.tcl]

bench::main {
    set dir [bench::env SIGNOFF_DIR]
    set latin [bench::shifts latin]
    set log [bench::code_sweep inl_mc "inl_mc: low range, 256 codes, one mismatch sample" 0 \
        [list "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "save vload#branch" \
            {*}[bench::gradient] "rusage totiter" "dc vcode 0 255 1" "rusage totiter" \
            "wrdata $dir/inl_mc.data vload#branch"]]
    set units [bench::check_readback $log $latin latin]
    set iterations [bench::iterations $log]
    if {[llength $iterations] != 2} { error "inl_mc: [llength $iterations] iteration counts in $log, not 2" }
    set r [linearity::extract [bench::sunk [dict get [bench::read_data $dir/inl_mc.data] vload#branch]] 8]
    set inl [dict get $r max_inl]
    set dnl [dict get $r max_dnl]
    bench::figure pass [expr {($inl <= 1.0 && $dnl <= 0.5) ? 1 : 0}] %d
    bench::figure inl_lsb $inl
    bench::figure dnl_lsb $dnl
    bench::figure newton_per_code [expr {([lindex $iterations 1] - [lindex $iterations 0]) / 256.0}] %.1f
    bench::figure gradient_units $units %d
}
