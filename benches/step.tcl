source [file join [file dirname [info script]] .. tcl bench.tcl]

# LE falls at 50 ns, D7..D0 go from 127 to 128 at 100 ns, LE rises at 200 ns (t0, mid-edge)
set t0 200.5e-9
set window {high 3e-6 low 8e-6}
# the PWL corners force short steps at the edges; tmax only bounds the tails
set tmax {high 20n low 50n}
set switched {t8 b3 b2 b1 b0}

# the largest dip of a node below both its settled levels, before t0 and at the end
proc dip {time v t0} {
    set before [lindex $v [expr {[lsearch -sorted -real -bisect $time $t0]}]]
    set floor [expr {min($before, [lindex $v end])}]
    set low $floor
    foreach t $time x $v { if {$t >= $t0} { set low [expr {min($low, $x)}] } }
    return [expr {$floor - $low}]
}

bench::main {
    set nodes [concat xdut.vbn xdut.vbc [lmap g $switched {format xdut.%s $g}]]
    set out [dict create]

    set dclog [bench::settled step_dc 128]

    foreach range {high low} {
        lassign [bench::echoed $dclog i_$range vbn_$range vbc_$range] fin vbn vbc

        set stop [dict get $window $range]
        set cols [bench::update_run step_$range "step: 127 to 128 by LE" $range {127 200 128} \
            [expr {$t0 + $stop}] [dict get $tmax $range] $nodes]
        set time [dict get $cols time]
        set sunk [bench::sunk [dict get $cols vload#branch]]
        set band [expr {0.5 * $fin / 128.0}]
        if {$band <= 0} { error "step: code 128 sinks $fin A at $range range" }
        set settle [bench::settle $time $sunk $t0 [expr {$t0 + $stop}] $fin $band]
        set before [lindex $sunk [lsearch -sorted -real -bisect $time $t0]]
        lassign [bench::beyond $time $sunk $t0 [expr {$t0 + $stop}] $before $fin] beyond peak_beyond
        set kn 0; set kc 0; set glitch 0.0
        set tp ""
        foreach t $time i $sunk a [dict get $cols xdut.vbn] c [dict get $cols xdut.vbc] {
            if {$t < $t0} continue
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
        dict set out $range [dict create settle [expr {1e6 * $settle}] kn [expr {1e6 * $kn}] \
            kc [expr {1e3 * $kc}] tau [expr {1e6 * $tau}] sdip [expr {1e3 * $sdip}] glitch [expr {1e15 * $glitch}] \
            beyond [expr {1e15 * $beyond}] peak_beyond [expr {1e6 * $peak_beyond}]]
    }
    bench::figure settle_high_us [dict get $out high settle]
    bench::figure settle_low_us [dict get $out low settle]
    foreach {figure key} {vbn_kick_uv kn vbc_kick_mv kc vbc_tau_us tau s_dip_mv sdip glitch_fc glitch
            charge_beyond_fc beyond peak_beyond_ua peak_beyond} {
        foreach range {high low} { bench::figure ${figure}_$range [dict get $out $range $key] }
    }
    bench::figure gradient_units [dict size [bench::units]] %d
}
