source [file join [file dirname [info script]] .. tcl bench.tcl]

# the Q output of a dlxbp_1 at tt, 1.8 V: 4.1 kOhm pulling up and 1.4 kOhm pulling down, the larger taken
set driver 4.1k

set groups [dict keys $bench::weights]
set switch_lines [lrange $bench::decoder_pins 0 37]

proc column {data name} {
    if {![dict exists $data $name]} { error "bench: no column $name in the sweep" }
    return [dict get $data $name]
}

bench::main {
    set dir [bench::env SIGNOFF_DIR]
    set vdd [bench::vdd]
    set deck [list [bench::head "switches: the drawn switch row alone, the 256 codes of both ranges" dc \
            [bench::logic_stand_in]] \
        "vdd vdd 0 $vdd" "vdump dump 0 $vdd" [bench::tia_load] "vcode code 0 0" [bench::code_decoder] \
        [bench::driven range $vdd] [bench::driven le $vdd] \
        "xdec d7 d6 d5 d4 d3 d2 d1 d0 range le 0 [join [lmap l $switch_lines {set l ${l}_drive}]] rng rng_n vdd 0 dac_decoder"]
    # dump gates at VDG, the bias's level at tt, from the drivers' stand-in
    set out_lines [lrange $switch_lines 0 18]
    set dump_gates [lmap l $out_lines {string map {sw dg} $l}]
    lappend deck "vvdg vdg 0 1.25" \
        "xdrv [join [lmap l $out_lines {set l ${l}_drive}]] [join [lmap l $dump_gates {set l ${l}_drive}]] vdg 0 dac_dumpdrive"
    foreach l $out_lines d $dump_gates {
        lappend deck "r$l ${l}_drive $l $driver" "r$d ${d}_drive [string map {sw sw_n} $l] $driver"
    }
    lappend deck "xsw out dump [join $groups] [join $switch_lines] vdd 0 dac_switches"
    dict for {g units} $bench::weights { lappend deck "i$g $g 0 0" }

    set saved [concat v(out) [lmap g $groups {set g v($g)}]]
    set ctl [list "set num_threads=1" "set wr_singlescale" "set wr_vecnames"]
    foreach range {high low} unit {125e-9 31.25e-9} {
        dict for {g units} $bench::weights { lappend ctl "alter i$g dc = [expr {$units * $unit}]" }
        lappend ctl "dc vcode 0 255 1" "let iout = -vload#branch" \
            "wrdata $dir/switches_$range.data iout [join $saved]" "rusage totiter"
    }
    set path "$dir/switches.sp"
    bench::write $path [join [concat $deck ".control" $ctl ".endc" ".end"] \n]
    set log [bench::ngspice $path [bench::sweep_init]]

    set counts [bench::iterations $log]
    if {[llength $counts] != 2} { error "bench: [llength $counts] iteration counts in $log, not 2" }
    set result [dict create]
    foreach range {high low} total $counts before [list 0 [lindex $counts 0]] {
        set data [bench::read_data $dir/switches_$range.data]
        set current [column $data iout]
        if {[llength $current] != 256} { error "bench: the $range range sweep has [llength $current] points, not 256" }
        set r [linearity::extract $current 8]
        set out [column $data v(out)]

        # every switched group is dumped at code 0 and steered at code 255
        set swing 0.0
        set drop 0.0
        foreach g [lrange $groups 0 end-1] {
            set v [column $data v($g)]
            set swing [expr {max($swing, abs([lindex $v end] - [lindex $v 0]))}]
            set drop [expr {max($drop, [lindex $out end] - [lindex $v end])}]
        }
        dict set r swing $swing
        dict set r drop $drop
        dict set r zero [lindex $current 0]
        dict set r newton [expr {($total - $before) / 256.0}]
        dict set result $range $r
    }
    # inl_lsb keeps one name for both ranges: the switches_inl row reads it
    foreach range {high low} { bench::figure inl_lsb [dict get $result $range max_inl] %.3g }
    foreach {name key scale format} {dnl_lsb max_dnl 1 %.3g lsb_na lsb 1e9 %.6g zero_pa zero 1e12 %.4g
            s_drop_mv drop 1e3 %.3f s_swing_mv swing 1e3 %.1f newton_per_code newton 1 %.1f} {
        foreach range {high low} {
            bench::figure ${name}_$range [expr {$scale * [dict get $result $range $key]}] $format
        }
    }
}
