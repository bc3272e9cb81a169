source [file join [file dirname [info script]] .. tcl bench.tcl]

# RANGE from high to low at 2 us with LE high, PD 0.5 us later for 1 ms: VBN is held in the middle
# of its range change, and the release finishes it; the band is 0.5 LSB of low range at code 255
set code 255
set change 2e-6
set entry 2.5e-6
set down 1e-3
set tail 60e-6
set tmax 5e-6

bench::main {
    set v [bench::vdd]
    set release [expr {$entry + $down}]
    set stop [expr {$release + $tail}]
    set final [lindex [bench::echoed [bench::settled wake_range_dc $code] i_low] 0]
    if {$final <= 0} { error "wake_range: code $code sinks $final A at low range" }
    set range [format "0 %g %g %g %g 0" $v $change $v [expr {$change + 1e-9}]]
    set pd [bench::pd_wave $entry $release]
    set cols [bench::pd_run wake_range "wake_range: RANGE high to low, then 1 ms down" $range $code $pd $stop $tmax \
        "xdut.vbn"]
    set time [dict get $cols time]
    set sunk [bench::sunk [dict get $cols vload#branch]]
    set wake [bench::settle $time $sunk $release $stop $final [expr {0.5 * $final / $code}]]
    if {$wake > $tail - 5e-6} { error "wake_range: the output did not settle before the end" }
    bench::figure wake_after_range_us [expr {1e6 * $wake}]
    bench::figure vbn_held_mv [expr {1e3 * [bench::at $time [dict get $cols xdut.vbn] $release]}]
    bench::figure gradient_units [dict size [bench::units]] %d
}
