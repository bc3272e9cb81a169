source [file join [file dirname [info script]] .. tcl bench.tcl]

# down for 1 ms from 2 us, then released; the band is 0.5 LSB of the code's current before entry.
# tmax lets the steps grow through the quiet of power-down; the edges are breakpoints of PD's pwl
set entry 2e-6
set down 1e-3
set tail 30e-6
set tmax 5e-6
set codes {128 255}
set ranges {high low}
if {[llength $argv]} { set ranges $argv }

# restart bands: VBC and DR to 1 mV, VDG to 5 mV of their levels before entry
set bands {xdut.vbc 1e-3 xdut.xbias.dr 1e-3 xdut.vdg 5e-3}

bench::main {
    set v [bench::vdd]
    set release [expr {$entry + $down}]
    set stop [expr {$release + $tail}]
    set pd [bench::pd_wave $entry $release]
    set worst 0.0
    foreach range $ranges {
        foreach code $codes {
            set cols [bench::pd_run wake_${range}_$code "wake: 1 ms down" $range $code $pd $stop $tmax \
                "xdut.vbn xdut.vbc xdut.vdg xdut.xbias.dr xdut.hold"]
            set time [dict get $cols time]
            set sunk [bench::sunk [dict get $cols vload#branch]]
            set final [bench::at $time $sunk $entry]
            if {$final <= 0} { error "wake: code $code sinks $final A at $range range before entry" }
            set wake [bench::settle $time $sunk $release $stop $final [expr {0.5 * $final / $code}]]
            if {$wake > $tail - 5e-6} { error "wake: $range range, code $code did not settle before the end" }
            dict set out $range $code [expr {1e6 * $wake}]
            set worst [expr {max($worst, $wake)}]
            if {$code != 255} continue

            # the holds close as HOLD rises through VDD/2
            set close ""
            foreach t $time h [dict get $cols xdut.hold] {
                if {$t > $release && $h > 0.5 * $v} { set close $t; break }
            }
            if {$close eq ""} { error "wake: the holds did not close at $range range" }
            set vbn [dict get $cols xdut.vbn]
            dict set hold $range close [expr {1e6 * ($close - $release)}]
            dict set hold $range step [expr {1e6 * ([bench::at $time $vbn [expr {$close + 0.5e-6}]] - [bench::at $time $vbn [expr {$close - 10e-9}]])}]
            dict set hold $range held [expr {1e6 * ([bench::at $time $vbn [expr {$close - 10e-9}]] - [bench::at $time $vbn $entry])}]
            foreach {node band} $bands {
                set values [dict get $cols $node]
                set level [bench::at $time $values $entry]
                dict set hold $range [lindex [split $node .] end] [expr {1e6 * [bench::settle $time $values $release $stop $level $band]}]
            }
        }
    }
    bench::figure wake_us [expr {1e6 * $worst}]
    foreach range $ranges { foreach code $codes { bench::figure wake_us_${range}_$code [dict get $out $range $code] } }
    foreach range $ranges {
        bench::figure hold_close_us_$range [dict get $hold $range close]
        bench::figure vbn_held_error_uv_$range [dict get $hold $range held]
        bench::figure vbn_step_uv_$range [dict get $hold $range step]
        foreach node {vbc dr vdg} { bench::figure restart_${node}_us_$range [dict get $hold $range $node] }
    }
    bench::figure gradient_units [dict size [bench::units]] %d
}
