source [file join [file dirname [info script]] .. tcl bench.tcl]

# VDD, DUMP and the reference's supply ramp from 0 to the corner's vdd in 10 us, from every node
# at 0; code 128 with LE high, so the latches are transparent; times in s. PD low throughout, then
# PD high until 20 us after the ramp; both settle times count from the ramp's end
set code 128
set ramp 10e-6
set tail 110e-6
set release 30e-6
# VBN's time constant is about 4 us: tmax at 1 % of it
set tmax 40n
# a settling must leave at least this much of its window inside the band
set quiet 10e-6
set ranges {high low}

bench::main {
    set dir [bench::env SIGNOFF_DIR]
    set v [bench::vdd]
    set stop [expr {$ramp + $tail}]
    set supply [format "pwl(0 0 %g %g)" $ramp $v]
    set dclog [bench::settled powerup_dc $code]

    foreach range $ranges {
        foreach pd {low high} {
            set fin [lindex [bench::echoed $dclog i_$range] 0]
            if {$fin <= 0} { error "powerup: code $code sinks $fin A at $range range" }

            # the TIA holds OUT at 0.6 V before the DAC wakes; from 0 V its 2 pF would draw 300 uA
            # through 2 kOhm and be read as sunk current
            set wave [expr {$pd eq "low" ? 0 : [format "pwl(0 0 %g %g %g %g %g 0)" $ramp $v $release $v [expr {$release + 1e-9}]]}]
            set lines [list [bench::head "powerup: VDD and DUMP from 0 to $v V in 10 us, PD $pd, code $code, $range range" tran] \
                "vdd vdd 0 $supply" "vdump dump 0 $supply" [bench::reference $supply] \
                "xdut vdd 0 dump out iref range le pd d7 d6 d5 d4 d3 d2 d1 d0 moolat" [bench::tia_load] ".ic v(out)=0.6" \
                [bench::driven pd $wave] [bench::decoder_gmin]]
            for {set b 0} {$b < 8} {incr b} { lappend lines [bench::driven d$b [expr {($code >> $b) & 1 ? $supply : 0}]] }
            lappend lines [bench::driven le $supply] [bench::driven range [expr {$range eq "high" ? $supply : 0}]]

            set deck $dir/powerup_${range}_$pd.sp
            bench::write $deck [join [list {*}$lines ".control" "set num_threads=1" "set wr_singlescale" \
                "set wr_vecnames" {*}[bench::gradient] "save vload#branch xdut.vbn xdut.vbc" "tran 1n $stop 0 $tmax uic" \
                "wrdata $dir/powerup_${range}_$pd.data vload#branch xdut.vbn xdut.vbc" "rusage totiter tranpoints" ".endc" ".end"] \n]
            bench::check_readback [bench::ngspice $deck] [bench::shifts latin] latin
            set cols [bench::read_data $dir/powerup_${range}_$pd.data]
            set time [dict get $cols time]
            if {[lindex $time end] < 0.99 * $stop} { error "powerup: the transient of $range range stopped early" }
            set sunk [bench::sunk [dict get $cols vload#branch]]

            set settle [bench::settle $time $sunk $ramp $stop $fin [expr {0.5 * $fin / $code}]]
            if {$settle > $tail - $quiet} { error "powerup: $range range, PD $pd did not settle before the end" }
            dict set out $range $pd [dict create settle [expr {1e6 * $settle}] peak [expr {1e6 * max(0, [tcl::mathfunc::max {*}$sunk])}] \
                final [expr {1e6 * $fin}]]
        }
    }
    set worst 0.0
    foreach range $ranges { foreach pd {low high} { set worst [expr {max($worst, [dict get $out $range $pd settle])}] } }
    bench::figure cold_start_us $worst
    foreach range $ranges { bench::figure powerup_settle_${range}_us [dict get $out $range low settle] }
    foreach range $ranges { bench::figure powerup_pd_settle_${range}_us [dict get $out $range high settle] }
    foreach range $ranges { foreach pd {low high} { bench::figure powerup_peak_${range}_pd_${pd}_ua [dict get $out $range $pd peak] } }
    foreach range $ranges { bench::figure settled_${range}_ua [dict get $out $range low final] }
    bench::figure gradient_units [dict size [bench::units]] %d
}
