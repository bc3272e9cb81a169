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

    # the stand-in against the transistor decoder, one operating point each a code and range, both
    # at the decoder's gmin, which moves full scale by about 0.003 LSB from the sweep's
    set delta 0.0
    set probe [list op "let i = -vload#branch" "print i"]
    foreach range {high low} level {1 0} {
        foreach code {0 127 128 255} {
            set log [bench::decoder_deck decoder_${range}_$code dc $code $level [list [bench::tia_load]] $probe]
            set i [bench::printed $log i]
            set log [bench::decoder_deck stand_in_${range}_$code dc $code $level [list [bench::tia_load]] $probe stand-in]
            set stand_in [bench::printed $log i]
            set delta [expr {max($delta, abs($i - $stand_in) / [dict get $res latin $range lsb])}]
        }
    }

    # inl_lsb and dnl_lsb keep one name for both ranges: the inl and dnl rows read them
    foreach range {high low} { bench::figure inl_lsb [dict get $res latin $range inl] }
    foreach range {high low} { bench::figure dnl_lsb [dict get $res latin $range dnl] }
    foreach range {high low} { bench::figure inl_seq_lsb_$range [dict get $res seq $range inl] }
    foreach range {high low} { bench::figure dnl_seq_lsb_$range [dict get $res seq $range dnl] }
    foreach range {high low} {
        set vbn [dict get $res latin $range vbn]
        bench::figure vbn_shift_uv_$range [expr {1e6 * ([tcl::mathfunc::max {*}$vbn] - [tcl::mathfunc::min {*}$vbn])}]
    }
    foreach range {high low} { bench::figure lsb_na_$range [expr {1e9 * [dict get $res latin $range lsb]}] }
    bench::figure decoder_delta_lsb $delta
    bench::figure newton_per_code $newton %.1f
    bench::figure gradient_units $units %d
}
