# step: the major-carry step, code 127 to 128 by LE, into the TIA load (specification rows
# settle_high and settle_low; design review R3, R4, R7).
# D7..D0 change from 127 to 128 while LE is low (latches holding); LE rises at 200 ns (t0, the 50%
# point of its 1 ns edge). Each range runs its own transient from its own operating point at 127.
# Settling is read on the load source's current against a DC point at code 128 (deck step_dc), to
# 0.5 LSB (LSB = I(128)/128): the time after t0 of the last sample outside that band. A window is
# three times the limit; a current still outside the band at its end prints the window's length.
# Prints: settle_high_us, settle_low_us, vbn_kick_uv and vbc_kick_mv (largest move of VBN and VBC
# after t0 from their DC values at code 128, each range), gradient_units.
source [file join [file dirname [info script]] .. tcl bench.tcl]

set t0 200.5e-9
set window {high 6e-6 low 18e-6}

# D7..D0: 127 until 100 ns, then 128 (1 ns edges); LE high, low from 50 ns, high again at 200 ns.
proc sources {vdd} {
    set lines {}
    for {set b 0} {$b < 8} {incr b} {
        set a [expr {(127 >> $b) & 1 ? $vdd : 0}]
        set z [expr {(128 >> $b) & 1 ? $vdd : 0}]
        lappend lines "vd$b d$b 0 pwl(0 $a 100n $a 101n $z)"
    }
    lappend lines "vle le 0 pwl(0 $vdd 50n $vdd 51n 0 200n 0 201n $vdd)"
    return [join $lines \n]
}

bench::main {
    set dir [bench::env SIGNOFF_DIR]
    set vdd [bench::vdd]
    set latin [bench::shifts latin]
    set head [list [bench::dut] [bench::tia_load]]
    set grad [list [bench::read_base] [bench::write_shifts $latin latin]]

    # DC at code 128, each range.
    set ctl [list "set num_threads=1" {*}$grad]
    foreach range {high low} level [list $vdd 0] {
        lappend ctl "alter vrange dc = $level" "op" "let i = -vload#branch" "let a = v(xdut.vbn)" \
            "let c = v(xdut.vbc)" "echo figure i_$range \$&i" "echo figure vbn_$range \$&a" "echo figure vbc_$range \$&c"
    }
    set deck "$dir/step_dc.sp"
    bench::write $deck [join [list [bench::head "step_dc: code 128, both ranges" dc] {*}$head \
        [bench::code_decoder] "vcode code 0 128" "vrange range 0 $vdd" "vle le 0 $vdd" \
        ".control" {*}$ctl ".endc" ".end"] \n]
    set log [bench::ngspice $deck]
    bench::check_readback $log $latin latin
    set dc [dict create]
    foreach range {high low} {
        lassign [bench::echoed $log i_$range vbn_$range vbc_$range] i a c
        dict set dc $range [dict create i $i vbn $a vbc $c]
    }

    # The step, each range from its own operating point.
    set ctl [list "set num_threads=1" "set wr_singlescale" "set wr_vecnames" {*}$grad \
        "save vload#branch xdut.vbn xdut.vbc"]
    foreach range {high low} level [list $vdd 0] {
        set stop [dict get $window $range]
        lappend ctl "alter vrange dc = $level" "tran 1n [expr {$t0 + $stop}] 0 5n" \
            "wrdata $dir/step_$range.data vload#branch xdut.vbn xdut.vbc" "destroy all"
    }
    set deck "$dir/step.sp"
    bench::write $deck [join [list [bench::head "step: 127 to 128 by LE, each range" tran] {*}$head \
        [sources $vdd] "vrange range 0 $vdd" ".control" {*}$ctl ".endc" ".end"] \n]
    set log [bench::ngspice $deck]
    set units [bench::check_readback $log $latin latin]

    foreach range {high low} {
        set cols [bench::read_data $dir/step_$range.data]
        dict set cols sunk [bench::sunk [dict get $cols vload#branch]]
        set fin [dict get $dc $range i]
        set band [expr {0.5 * $fin / 128.0}]
        if {$band <= 0} { error "step: code 128 sinks $fin A at $range range" }
        set last $t0
        set kn 0; set kc 0
        foreach t [dict get $cols time] i [dict get $cols sunk] \
                a [dict get $cols xdut.vbn] c [dict get $cols xdut.vbc] {
            if {$t < $t0} continue
            if {abs($i - $fin) > $band} { set last $t }
            set kn [expr {max($kn, abs($a - [dict get $dc $range vbn]))}]
            set kc [expr {max($kc, abs($c - [dict get $dc $range vbc]))}]
        }
        if {[lindex [dict get $cols time] end] < $t0 + 0.99 * [dict get $window $range]} {
            error "step: the $range-range transient stopped early"
        }
        dict set out $range [dict create settle [expr {1e6 * ($last - $t0)}] kn [expr {1e6 * $kn}] kc [expr {1e3 * $kc}]]
    }
    bench::figure settle_high_us [dict get $out high settle]
    bench::figure settle_low_us [dict get $out low settle]
    foreach range {high low} { bench::figure vbn_kick_uv [dict get $out $range kn] }
    foreach range {high low} { bench::figure vbc_kick_mv [dict get $out $range kc] }
    bench::figure gradient_units $units %d
}
