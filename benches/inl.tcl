source [file join [file dirname [info script]] .. tcl bench.tcl]

bench::main {
    set dir [bench::env SIGNOFF_DIR]
    set vdd [bench::vdd]
    set latin [bench::shifts latin]
    set seq [bench::shifts sequential]
    set ctl [list "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "save vload#branch xdut.vbn" [bench::read_base] "rusage totiter"]
    foreach layout {latin seq} shifts [list $latin $seq] {
        lappend ctl [bench::write_shifts $shifts $layout]
        foreach range {high low} level [list $vdd 0] {
            lappend ctl "alter vrange dc = $level" "dc vcode 0 255 1" "rusage totiter" \
                "wrdata $dir/inl_${layout}_$range.data vload#branch xdut.vbn" "destroy all"
        }
    }
    set log [bench::code_sweep inl "inl: whole DAC, 256 codes, both ranges" $vdd $ctl]
    set units [bench::check_readback $log $latin latin]
    bench::check_readback $log $seq seq
    set iterations [bench::iterations $log]
    if {[llength $iterations] != 5} { error "inl: [llength $iterations] iteration counts in $log, not 5" }
    set newton 0
    foreach a [lrange $iterations 0 end-1] b [lrange $iterations 1 end] {
        set newton [expr {max($newton, ($b - $a) / 256.0)}]
    }

    set res [dict create]
    foreach layout {latin seq} {
        foreach range {high low} {
            set cols [bench::read_data "$dir/inl_${layout}_$range.data"]
            set i [bench::sunk [dict get $cols vload#branch]]
            set r [linearity::extract $i 8]
            dict set res $layout $range [dict create inl [dict get $r max_inl] dnl [dict get $r max_dnl] \
                lsb [dict get $r lsb] vbn [dict get $cols xdut.vbn] i $i]
        }
    }

    # the stand-in against the transistor decoder, one operating point a code and range
    set delta 0.0
    foreach range {high low} level {1 0} {
        foreach code {0 127 128 255} {
            set log [bench::decoder_op decoder_${range}_$code $code $level \
                [list "let i = -vload#branch" "echo figure i \$&i"]]
            set i [lindex [bench::echoed $log i] 0]
            set stand_in [lindex [dict get $res latin $range i] $code]
            set delta [expr {max($delta, abs($i - $stand_in) / [dict get $res latin $range lsb])}]
        }
    }

    foreach range {high low} { bench::figure inl_lsb [dict get $res latin $range inl] }
    foreach range {high low} { bench::figure dnl_lsb [dict get $res latin $range dnl] }
    foreach range {high low} { bench::figure inl_seq_lsb [dict get $res seq $range inl] }
    foreach range {high low} { bench::figure dnl_seq_lsb [dict get $res seq $range dnl] }
    foreach range {high low} {
        set vbn [dict get $res latin $range vbn]
        bench::figure vbn_shift_uv [expr {1e6 * ([tcl::mathfunc::max {*}$vbn] - [tcl::mathfunc::min {*}$vbn])}]
    }
    foreach range {high low} { bench::figure lsb_na [expr {1e9 * [dict get $res latin $range lsb]}] }
    bench::figure decoder_delta_lsb $delta
    bench::figure newton_per_code $newton %.1f
    bench::figure gradient_units $units %d
}
