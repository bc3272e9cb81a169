source [file join [file dirname [info script]] .. tcl bench.tcl]

# LE falls at 50 ns, D7..D0 go from 127 to 128 at 100 ns, LE rises at 200 ns (t0, mid-edge)
set t0 200.5e-9
set window {high 6e-6 low 18e-6}
set switched {t8 b3 b2 b1 b0}

proc sources {vdd} {
    set lines {}
    for {set b 0} {$b < 8} {incr b} {
        set a [expr {(127 >> $b) & 1 ? $vdd : 0}]
        set z [expr {(128 >> $b) & 1 ? $vdd : 0}]
        lappend lines [bench::driven d$b "pwl(0 $a 100n $a 101n $z)"]
    }
    lappend lines [bench::driven le "pwl(0 $vdd 50n $vdd 51n 0 200n 0 201n $vdd)"]
    return [join $lines \n]
}

# the largest dip of a node below both its settled levels, before t0 and at the end
proc dip {time v t0} {
    set before [lindex $v [expr {[lsearch -sorted -real -bisect $time $t0]}]]
    set floor [expr {min($before, [lindex $v end])}]
    set low $floor
    foreach t $time x $v { if {$t >= $t0} { set low [expr {min($low, $x)}] } }
    return [expr {$floor - $low}]
}

bench::main {
    set dir [bench::env SIGNOFF_DIR]
    set vdd [bench::vdd]
    set latin [bench::shifts latin]
    set nodes [concat xdut.vbn xdut.vbc [lmap g $switched {format xdut.%s $g}]]
    set out [dict create]

    # the settled point at code 128, each range, with the decoder's stand-in: at a tenth of the
    # tolerances the transistor decoder's operating point fell back to a transient one
    set ctl {}
    foreach range {high low} level [list $vdd 0] {
        lappend ctl "alter vrange dc = $level" "op" "let i = -vload#branch" "let a = v(xdut.vbn)" \
            "let c = v(xdut.vbc)" "echo figure i_$range \$&i" "echo figure vbn_$range \$&a" \
            "echo figure vbc_$range \$&c"
    }
    set dclog [bench::decoder_deck step_dc dc 128 1 [list [bench::tia_load]] $ctl stand-in]

    foreach range {high low} level {1 0} {
        lassign [bench::echoed $dclog i_$range vbn_$range vbc_$range] fin vbn vbc

        set stop [dict get $window $range]
        set deck "$dir/step_$range.sp"
        bench::write $deck [join [list [bench::head "step: 127 to 128 by LE, $range range" tran] \
            [bench::dut] [bench::tia_load] [sources $vdd] [bench::driven range [expr {$level * $vdd}]] \
            [bench::decoder_nodeset 127 $level] \
            ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" {*}[bench::gradient] \
            "save vload#branch $nodes" "tran 1n [expr {$t0 + $stop}] 0 5n" \
            "wrdata $dir/step_$range.data vload#branch $nodes" ".endc" ".end"] \n]
        set log [bench::ngspice $deck]
        set units [bench::check_readback $log $latin latin]

        set cols [bench::read_data $dir/step_$range.data]
        set time [dict get $cols time]
        if {[lindex $time end] < $t0 + 0.99 * $stop} { error "step: the $range-range transient stopped early" }
        set sunk [bench::sunk [dict get $cols vload#branch]]
        set band [expr {0.5 * $fin / 128.0}]
        if {$band <= 0} { error "step: code 128 sinks $fin A at $range range" }
        set last $t0
        set kn 0; set kc 0; set glitch 0.0
        set tp ""
        foreach t $time i $sunk a [dict get $cols xdut.vbn] c [dict get $cols xdut.vbc] {
            if {$t < $t0} continue
            if {abs($i - $fin) > $band} { set last $t }
            set kn [expr {max($kn, abs($a - $vbn))}]
            set kc [expr {max($kc, abs($c - $vbc))}]
            if {$t <= $t0 + 100e-9} {
                set e [expr {$i - $fin}]
                if {$tp ne ""} { set glitch [expr {$glitch + 0.5 * ($e + $ep) * ($t - $tp)}] }
                set tp $t; set ep $e
            }
        }
        # VBC's time constant: from the carry's largest kick to 1/e of it
        set peak 0.0; set tpeak $t0; set tau ""
        foreach t $time c [dict get $cols xdut.vbc] {
            if {$t < $t0} continue
            set k [expr {abs($c - $vbc)}]
            if {$k > $peak} { set peak $k; set tpeak $t; set tau "" }
            if {$tau eq "" && $k < $peak / exp(1)} { set tau [expr {$t - $tpeak}] }
        }
        if {$tau eq ""} { error "step: VBC did not recover to 1/e of its kick at $range range" }
        set sdip 0.0
        foreach g $switched { set sdip [expr {max($sdip, [dip $time [dict get $cols xdut.$g] $t0])}] }
        dict set out $range [dict create settle [expr {1e6 * ($last - $t0)}] kn [expr {1e6 * $kn}] \
            kc [expr {1e3 * $kc}] tau [expr {1e6 * $tau}] sdip [expr {1e3 * $sdip}] glitch [expr {1e15 * $glitch}]]
    }
    bench::figure settle_high_us [dict get $out high settle]
    bench::figure settle_low_us [dict get $out low settle]
    foreach {figure key} {vbn_kick_uv kn vbc_kick_mv kc vbc_tau_us tau s_dip_mv sdip glitch_fc glitch} {
        foreach range {high low} { bench::figure $figure [dict get $out $range $key] }
    }
    bench::figure gradient_units $units %d
}
