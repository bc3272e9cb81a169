source [file join [file dirname [info script]] .. tcl bench.tcl]

# the Q output of a dlxbp_1 at tt, 1.8 V: 4.1 kOhm pulling up and 1.4 kOhm pulling down, the larger taken
set driver 4.1k
set lines 19
set vdg 1.2
set load 20f
set indices {}
for {set k 0} {$k < $lines} {incr k} { lappend indices $k }

proc deck {name title kind body control} {
    set path "[bench::env SIGNOFF_DIR]/$name.sp"
    bench::write $path [join [list "* $title" \
        ".include [bench::env SIGNOFF_HEADER]" ".include [bench::env SIGNOFF_NETLIST]" \
        [bench::options $kind] "vdg vdg 0 $::vdg" \
        "xdrive [join [lmap k $::indices {set k sw$k}]] [join [lmap k $::indices {set k dg$k}]] vdg 0 dac_dumpdrive" \
        {*}$body ".control" "set num_threads=1" {*}$control ".endc" ".end"] \n]
    return [bench::ngspice $path]
}

bench::main {
    set vdd [bench::vdd]

    # levels: alternate lines high, then the other half
    set body {}
    foreach k $indices {
        lappend body "vsw$k sw${k}_drive 0 [expr {$k % 2 ? $vdd : 0}]" "rsw$k sw${k}_drive sw$k $driver"
    }
    set control {}
    foreach state {0 1} {
        if {$state} {
            foreach k $indices { lappend control "alter vsw$k dc = [expr {$k % 2 ? 0 : $vdd}]" }
        }
        lappend control "op"
        foreach k $indices {
            set high [expr {($k + $state) % 2}]
            lappend control [expr {$high ? "let e = abs(v(dg$k))" : "let e = abs(v(dg$k) - v(vdg))"}] \
                "echo figure error_${state}_$k \$&e"
        }
    }
    set log [deck dumpdrive_levels "dumpdrive: DG levels, alternate lines high, then swapped" dc $body $control]
    set names {}
    foreach state {0 1} { foreach k $indices { lappend names error_${state}_$k } }
    set worst 0.0
    foreach e [bench::echoed $log {*}$names] { set worst [expr {max($worst, $e)}] }

    # delays: each line in turn pulsed high for 5 ns with 1 ns edges, the others held low
    set body {}
    set control [list "tran 10p [expr {10 * $lines + 10}]n"]
    set half [expr {$vdd / 2}]
    foreach k $indices {
        set start [expr {5 + 10 * $k}]
        lappend body "vsw$k sw${k}_drive 0 pulse(0 $vdd ${start}n 1n 1n 5n 1000n)" \
            "rsw$k sw${k}_drive sw$k $driver" "cdg$k dg$k 0 $load"
        lappend control \
            "meas tran fall$k trig v(sw$k) val=$half rise=1 targ v(dg$k) val=[expr {$vdg / 2}] fall=1" \
            "meas tran rise$k trig v(sw$k) val=$half fall=1 targ v(dg$k) val=[expr {$vdg / 2}] rise=1" \
            "echo figure fall$k \$&fall$k" "echo figure rise$k \$&rise$k"
    }
    set log [deck dumpdrive_delay "dumpdrive: each line in turn into $load, 50 % to 50 %" tran $body $control]
    set rise [bench::echoed $log {*}[lmap k $indices {set k rise$k}]]
    set fall [bench::echoed $log {*}[lmap k $indices {set k fall$k}]]

    bench::figure level_error_mv [expr {1e3 * $worst}] %.3g
    bench::figure delay_rise_ps [expr {1e12 * [tcl::mathfunc::max {*}$rise]}] %.1f
    bench::figure delay_fall_ps [expr {1e12 * [tcl::mathfunc::max {*}$fall]}] %.1f
}
