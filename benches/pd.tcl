source [file join [file dirname [info script]] .. tcl bench.tcl]

# down from 2 us to the end; the window starts where the fixed charge's last tail (about C nVt / t)
# is under 1 nA
set code 255
set entry 2e-6
set stop 200e-6
set from 150e-6
set tmax 2e-6

bench::main {
    set pd [bench::pd_wave $entry]
    foreach range {high low} {
        # gear: the trapezoidal rule rang by +-23 nA about a 2 nA supply current from step to step
        set cols [bench::pd_run pd_$range "pd: down from 2 us" $range $code $pd $stop $tmax \
            "vdd#branch vdump#branch iref xdut.vbn" [list ".options method=gear"]]
        set time [dict get $cols time]
        # the sources deliver the current, so their branches are negative
        dict set out $range vdd [expr {-[bench::mean $time [dict get $cols vdd#branch] $from $stop]}]
        dict set out $range dump [expr {-[bench::mean $time [dict get $cols vdump#branch] $from $stop]}]
        dict set out $range out [expr {-[bench::mean $time [dict get $cols vload#branch] $from $stop]}]
        dict set out $range iref [bench::at $time [dict get $cols iref] $stop]
        dict set out $range up [bench::at $time [dict get $cols iref] $entry]
    }
    set iq [tcl::mathfunc::max {*}[lmap r {high low} {expr {[dict get $out $r vdd] + [dict get $out $r dump]}}]]
    set leak [tcl::mathfunc::max {*}[lmap r {high low} {expr {abs([dict get $out $r out])}}]]
    bench::figure pd_iq_na [expr {1e9 * $iq}]
    bench::figure pd_out_na [expr {1e9 * $leak}]
    foreach range {high low} {
        bench::figure pd_vdd_na_$range [expr {1e9 * [dict get $out $range vdd]}]
        bench::figure pd_dump_na_$range [expr {1e9 * [dict get $out $range dump]}]
        bench::figure pd_out_na_$range [expr {1e9 * [dict get $out $range out]}]
    }
    foreach range {high low} {
        bench::figure iref_up_v_$range [dict get $out $range up]
        bench::figure iref_down_v_$range [dict get $out $range iref]
    }
    bench::figure gradient_units [dict size [bench::units]] %d
}
