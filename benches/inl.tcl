# inl: static linearity of the whole DAC (specification rows inl and dnl).
# Both ranges, 256 DC points each: one .dc sweep a range, the code decoded onto D7..D0 (review R12),
# each point from the last; LE = 1, so the decoder's latches are transparent and every point is
# unique. The load is the TIA input. The gradient is applied for the Latin square, then for the
# sequential placement on the same netlist (review R11), and INL/DNL are taken from the load
# source's current (endpoint line, tcl/linearity.tcl). The switch lines are driven by a stand-in
# with the decoder's logic (tcl/bench.tcl, bench::decoder_stand_in, says why).
# Prints: inl_lsb, dnl_lsb (one each a range, high first), inl_seq_lsb, dnl_seq_lsb (likewise),
# vbn_shift_uv (largest VBN move over the codes, each range; review R4), gradient_units (R2).
source [file join [file dirname [info script]] .. tcl bench.tcl]

bench::main {
    set dir [bench::env SIGNOFF_DIR]
    set vdd [bench::vdd]
    set latin [bench::shifts latin]
    set seq [bench::shifts sequential]
    set ctl [list "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "save vload#branch xdut.vbn" [bench::read_base]]
    foreach layout {latin seq} shifts [list $latin $seq] {
        lappend ctl [bench::write_shifts $shifts $layout]
        foreach range {high low} level [list $vdd 0] {
            lappend ctl "alter vrange dc = $level" "dc vcode 0 255 1" \
                "wrdata $dir/inl_${layout}_$range.data vload#branch xdut.vbn" "destroy all"
        }
    }
    set deck "$dir/inl.sp"
    bench::write $deck [join [list [bench::head "inl: whole DAC, 256 codes, both ranges" dc \
            [bench::decoder_stand_in]] \
        [bench::dut] [bench::tia_load] [bench::code_decoder] \
        "vcode code 0 0" "vrange range 0 $vdd" "vle le 0 $vdd" \
        ".control" {*}$ctl ".endc" ".end"] \n]
    set log [bench::ngspice $deck]
    set units [bench::check_readback $log $latin latin]
    bench::check_readback $log $seq seq

    set res [dict create]
    foreach layout {latin seq} {
        foreach range {high low} {
            set cols [bench::read_data "$dir/inl_${layout}_$range.data"]
            set i [bench::sunk [dict get $cols vload#branch]]
            set r [linearity::extract $i 8]
            dict set res $layout $range [dict create inl [dict get $r max_inl] dnl [dict get $r max_dnl] \
                lsb [dict get $r lsb] vbn [dict get $cols xdut.vbn]]
        }
    }
    foreach range {high low} { bench::figure inl_lsb [dict get $res latin $range inl] }
    foreach range {high low} { bench::figure dnl_lsb [dict get $res latin $range dnl] }
    foreach range {high low} { bench::figure inl_seq_lsb [dict get $res seq $range inl] }
    foreach range {high low} { bench::figure dnl_seq_lsb [dict get $res seq $range dnl] }
    foreach range {high low} {
        set vbn [dict get $res latin $range vbn]
        set lo [tcl::mathfunc::min {*}$vbn]
        set hi [tcl::mathfunc::max {*}$vbn]
        bench::figure vbn_shift_uv [expr {1e6 * ($hi - $lo)}]
    }
    foreach range {high low} { bench::figure lsb_na [expr {1e9 * [dict get $res latin $range lsb]}] }
    bench::figure gradient_units $units %d
}
