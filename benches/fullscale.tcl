source [file join [file dirname [info script]] .. tcl bench.tcl]

# code 0 to 255 as LE rises at 200 ns (t0, mid-edge), back to 0 at t1; times in ns
set t0 200.5e-9
# the rise is judged until LE falls for the next update. The routed decoder couples LE's fall and D's
# move while the latches hold into OUT for under 1 ns (17 nA at low range, tt), printed apart.
set hold_le 150e-9
set hold {high 2500 low 6500}
set tail {high 2500 low 6500}
set limit {high 2e-6 low 6e-6}
# the PWL corners force short steps at the edges; tmax only bounds the tails
set tmax {high 20n low 50n}

# the current at time t, linear between samples
proc at {time current t} {
    set k [lsearch -sorted -real -bisect $time $t]
    lassign [lrange $time $k $k+1] ta tb
    lassign [lrange $current $k $k+1] ia ib
    return [expr {$ia + ($ib - $ia) * ($t - $ta) / ($tb - $ta)}]
}

# the range, high or low, from the command line
set range [lindex $argv 0]
if {$range ni {high low}} { puts stderr "fullscale: the range is high or low, not '$range'"; exit 1 }

bench::main {
    set dclog [bench::settled fullscale_dc 255]
    lassign [bench::echoed $dclog i_$range vbn_$range vbc_$range] fin vbn vbc
    set t1 [expr {$t0 + 1e-9 * [dict get $hold $range]}]
    set stop [expr {$t1 + 1e-9 * [dict get $tail $range]}]
    set cols [bench::update_run fullscale_$range "fullscale: 0 to 255 and back by LE" $range \
        [list 0 200 255 [expr {200 + [dict get $hold $range]}] 0] $stop [dict get $tmax $range] "xdut.vbn xdut.vbc xdut.vdg"]
    set time [dict get $cols time]
    set sunk [bench::sunk [dict get $cols vload#branch]]
    set lsb [expr {$fin / 255.0}]
    if {$lsb <= 0} { error "fullscale: code 255 sinks $fin A at $range range" }
    set zero [lindex $sunk 0]
    set up [bench::settle $time $sunk $t0 [expr {$t1 - $hold_le}] $fin [expr {0.5 * $lsb}]]
    set feedthrough 0.0
    foreach t $time i $sunk {
        if {$t >= $t1 - $hold_le && $t < $t1} { set feedthrough [expr {max($feedthrough, abs($i - $fin))}] }
    }
    set down [bench::settle $time $sunk $t1 $stop $zero [expr {0.5 * $lsb}]]
    # switching charge: the larger of the two steps, each from its LE rise to the next LE fall or the end
    lassign [bench::beyond $time $sunk $t0 [expr {$t1 - $hold_le}] $zero $fin] charge_up peak_up
    lassign [bench::beyond $time $sunk $t1 $stop $fin $zero] charge_down peak_down
    if {$up >= $t1 - $hold_le - $t0 - 10e-9} { error "fullscale: 0 to 255 did not settle before the next update at $range range" }
    if {$down >= $stop - $t1 - 10e-9} { error "fullscale: 255 to 0 did not settle before the end at $range range" }
    set kn 0.0; set kc 0.0
    foreach t $time a [dict get $cols xdut.vbn] c [dict get $cols xdut.vbc] {
        if {$t < $t0 || $t >= $t1} continue
        set kn [expr {max($kn, abs($a - $vbn))}]
        set kc [expr {max($kc, abs($c - $vbc))}]
    }
    # VDG's largest departure from its level before the first update, both steps
    set vdg [dict get $cols xdut.vdg]
    set level [lindex $vdg 0]
    set sag 0.0
    foreach t $time g $vdg { if {$t >= $t0} { set sag [expr {max($sag, abs($g - $level))}] } }

    bench::figure settle_us [expr {1e6 * max($up, $down)}]
    bench::figure rise_us [expr {1e6 * $up}]
    bench::figure fall_us [expr {1e6 * $down}]
    bench::figure error_at_limit_lsb [expr {([at $time $sunk [expr {$t0 + [dict get $limit $range]}]] - $fin) / $lsb}]
    bench::figure vbn_kick_uv [expr {1e6 * $kn}]
    bench::figure vbc_kick_mv [expr {1e3 * $kc}]
    bench::figure vdg_sag_mv [expr {1e3 * $sag}]
    bench::figure feedthrough_na [expr {1e9 * $feedthrough}]
    bench::figure charge_beyond_fc [expr {1e15 * max($charge_up, $charge_down)}]
    bench::figure peak_beyond_ua [expr {1e6 * max($peak_up, $peak_down)}]
    bench::figure gradient_units [dict size [bench::units]] %d
}
