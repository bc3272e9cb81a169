source [file join [file dirname [info script]] .. tcl bench.tcl]

# INL of each range of a sweep's data file, and the sunk current at every code
proc ramp {path} {
    set i [bench::sunk [dict get [bench::read_data $path] vload#branch]]
    if {[llength $i] != 256} { error "model: [llength $i] codes in $path, not 256" }
    return [dict merge [linearity::extract $i 8] [dict create i $i]]
}

bench::main {
    set dir [bench::env SIGNOFF_DIR]
    set vdd [bench::vdd]
    set blocks [bench::block_run model_blocks]

    set ctl [list "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "save vload#branch"]
    foreach range {high low} level [list $vdd 0] {
        lappend ctl "alter vrange dc = $level" "dc vcode 0 255 1" "wrdata $dir/model_$range.data vload#branch" "destroy all"
    }
    set deck "$dir/model_sweep.sp"
    bench::write $deck [join [list [bench::head "model: the Verilog-A model, 256 codes, both ranges" dc] \
        [bench::model_card $blocks] [bench::model_dut] [bench::tia_load] [bench::code_decoder] \
        "vcode code 0 0" [bench::driven range $vdd] ".control" {*}$ctl ".endc" ".end"] \n]
    bench::ngspice $deck

    # the whole DAC on transistors, once a range
    set ctl [list "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "save vload#branch" {*}[bench::gradient]]
    foreach range {high low} level [list $vdd 0] {
        lappend ctl "alter vrange dc = $level" "dc vcode 0 255 1" "wrdata $dir/transistors_$range.data vload#branch" "destroy all"
    }
    set log [bench::code_sweep transistors "model: whole DAC, 256 codes, both ranges" $vdd $ctl]
    set units [bench::check_readback $log [bench::shifts latin] latin]

    set error 0.0
    foreach range {high low} {
        set m [ramp $dir/model_$range.data]
        set t [ramp $dir/transistors_$range.data]
        foreach a [dict get $m inl] b [dict get $t inl] { set error [expr {max($error, abs($a - $b))}] }
        dict set res $range model $m
        dict set res $range transistors $t
    }
    bench::figure inl_error_lsb $error
    foreach range {high low} {
        bench::figure inl_lsb_$range [dict get $res $range model max_inl]
        bench::figure dnl_lsb_$range [dict get $res $range model max_dnl]
        bench::figure transistor_inl_lsb_$range [dict get $res $range transistors max_inl]
    }
    bench::model_full_scale $blocks
    bench::figure gradient_units $units %d
}
