source [file join [file dirname [info script]] .. tcl bench.tcl]

# code 255; RANGE high to low as LE rises at 200 ns (t0, mid-edge), back to high at t1; times in ns
set t0 200.5e-9
set hold 60000
set tail 60000
# VBN moves by some 57 mV with a time constant of about 4 us: tmax at 1 % of it
set tmax 40n
# a settling must leave at least this much of its window inside the band
set quiet 10e-6
# LE falls 150 ns before it rises, and that edge alone kicks OUT by 0.8-1.0 LSB of the low range
# for under 0.1 ns (tt, ff), so the first window ends 200 ns before the second update
set close 200e-9

# RANGE through its driver, moving with D, 100 ns before each LE rise
proc range_source {first second} {
    set v [bench::vdd]
    return [bench::driven range [format "pwl(0 %g %dn %g %dn 0 %dn 0 %dn %g)" \
        $v [expr {$first - 100}] $v [expr {$first - 99}] [expr {$second - 100}] [expr {$second - 99}] $v]]
}

bench::main {
    set dir [bench::env SIGNOFF_DIR]
    set dclog [bench::settled range_dc 255]
    lassign [bench::echoed $dclog i_high i_low vbn_high vbn_low] high low vbn_high vbn_low
    if {$high <= 0 || $low <= 0} { error "range: code 255 sinks $high A (high) and $low A (low)" }

    set t1 [expr {$t0 + 1e-9 * $hold}]
    set stop [expr {$t1 + 1e-9 * $tail}]
    set deck $dir/range.sp
    bench::write $deck [join [list [bench::head "range: code 255, RANGE high to low and back by LE" tran] \
        [bench::dut] [bench::tia_load] [bench::updates 255 200 255 [expr {200 + $hold}] 255] \
        [range_source 200 [expr {200 + $hold}]] [bench::decoder_gmin] \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" {*}[bench::gradient] \
        "save vload#branch xdut.vbn" "tran 1n $stop 0 $tmax" "wrdata $dir/range.data vload#branch xdut.vbn" \
        "rusage totiter tranpoints" ".endc" ".end"] \n]
    bench::check_readback [bench::ngspice $deck] [bench::shifts latin] latin
    set cols [bench::read_data $dir/range.data]
    set time [dict get $cols time]
    if {[lindex $time end] < 0.99 * $stop} { error "range: the transient stopped early" }
    set sunk [bench::sunk [dict get $cols vload#branch]]

    # the band is 0.5 LSB of the range the update goes to
    set down [bench::settle $time $sunk $t0 [expr {$t1 - $close}] $low [expr {0.5 * $low / 255.0}]]
    set up [bench::settle $time $sunk $t1 $stop $high [expr {0.5 * $high / 255.0}]]
    if {$down > $t1 - $close - $t0 - $quiet} { error "range: high to low did not settle before the next update" }
    if {$up > $stop - $t1 - $quiet} { error "range: low to high did not settle before the end" }

    bench::figure range_settle_us [expr {1e6 * max($down, $up)}]
    bench::figure range_settle_down_us [expr {1e6 * $down}]
    bench::figure range_settle_up_us [expr {1e6 * $up}]
    bench::figure vbn_step_mv [expr {1e3 * ($vbn_high - $vbn_low)}]
    bench::figure gradient_units [dict size [bench::units]] %d
}
