source [file join [file dirname [info script]] .. tcl bench.tcl]

# OUT is held at 0.6 V by the TIA load with the noise of its 2 kOhm turned off. The DAC's noise
# current flows into it, so the current density is the voltage density at OUT over 2 kOhm. The DAC's
# output resistance (MOhm at full scale) and the 2 pF (8 MOhm at 10 kHz) take under 1e-3 of it.
set load 2000.0
set codes {0 128 255}
set spots {10hz 10 1khz 1e3 10khz 10e3}
set blocks {xarr array xmir mirror xbias bias xsw switches}

# one deck a range, the codes one after another. The logic's stand-in drives the switches, because
# with the transistor decoder the noise analysis's own operating point fell back to a transient one
# (59094 iterations) although an op just before it had converged. The stand-in's B sources are
# noiseless, and the decoder's noise would not reach OUT anyway, since the switch gates sit at the
# rails. IREF comes from an ideal current source, which ngspice takes as noiseless, beside a clamp
# diode carrying under 0.1 pA. The reference's own noise, multiplied by the mirror ratio as the
# diode's is, comes on top of these figures.
proc noise_deck {range} {
    variable load
    variable codes
    set dir [bench::env SIGNOFF_DIR]
    set vdd [bench::vdd]
    set level [expr {$range eq "high" ? $vdd : 0}]
    set control [list "set num_threads=1" "set wr_singlescale" "set wr_vecnames" {*}[bench::gradient]]
    set plot 0
    foreach code $codes {
        for {set b 0} {$b < 8} {incr b} {
            lappend control "alter vd$b dc = [expr {($code >> $b) & 1 ? $vdd : 0}]"
        }
        lappend control "op" "let i = -vload#branch" "echo figure current_$code \$&i" \
            "noise v(out) vload dec 5 0.1 10k 1" \
            "setplot noise[incr plot]" "wrdata $dir/noise_${range}_$code.data all" \
            "setplot noise[incr plot]" "wrdata $dir/noise_${range}_${code}_total.data all"
    }

    # KLU stops .noise, so the sparse solver is set whatever the header or start-up file choose
    set deck "$dir/noise_$range.sp"
    bench::write $deck [join [list \
        [bench::head "noise: codes [join $codes {, }], $range range, the logic's stand-in" dc [bench::logic_stand_in]] \
        ".options sparse" [bench::dut] \
        "rload out tia [format %g $load] noisy=0" "cload out 0 2p" "vload tia 0 dc 0.6 ac 1" \
        [bench::code_sources 0] [bench::driven range $level] [bench::driven le $vdd] \
        ".control" {*}$control ".endc" ".end"] \n]
    # signoff's start-up file is kept whole: without its hs the deck took 34 s to load, not 2 s
    set log [bench::ngspice $deck]
    bench::check_readback $log [bench::shifts latin] latin
    set text [bench::slurp $log]
    if {[regexp -all {Using SPARSE} $text] < 2 * [llength $codes] || [string match "*Using KLU*" $text]} {
        error "noise: $deck did not run every analysis on the sparse solver"
    }
    return $log
}

# a wrdata file as {names rows}, every value a number that is never negative, nan or inf
proc read_noise {path} {
    set lines [split [string trim [bench::slurp $path]] \n]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set rows {}
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} { error "noise: $path: a row of [llength $values] values under [llength $names] names" }
        if {[regexp -nocase {nan|inf|(^|\s)-} $line]} {
            foreach name $names v $values {
                if {[regexp -nocase {nan|inf|^-} $v]} { error "noise: $path: $name is $v" }
            }
        }
        foreach v $values {
            if {![string is double -strict $v]} { error "noise: $path: '$v' is no number" }
        }
        lappend rows $values
    }
    if {[llength $names] < 3 || ![llength $rows]} { error "noise: $path holds no noise data" }
    return [list $names $rows]
}

proc column {data name} {
    lassign $data names rows
    set k [lsearch -exact $names $name]
    if {$k < 0} { error "noise: no vector $name" }
    return [lmap row $rows {lindex $row $k}]
}

# the row whose frequency lies within 1 % of f
proc row_at {frequency f} {
    set k 0
    foreach x $frequency {
        if {abs($x - $f) < 0.01 * $f} { return $k }
        incr k
    }
    error "noise: no point at $f Hz"
}

# each device's total (onoise.<device>), not its parts (onoise.<device>.<part>)
proc device_totals {names} {
    set all [dict create]
    foreach name $names { dict set all $name 1 }
    set totals {}
    foreach name $names {
        if {![string match onoise?* $name] || $name eq "onoise_spectrum"} continue
        if {[regexp {^(.*)[._][^._]+$} $name -> device] && [dict exists $all $device]} continue
        lappend totals $name
    }
    return $totals
}

# a device from its noise vector, looked up through the top level and the netlist that signoff
# holds (onoise.m.xdut.xmir.x17.msky130_fd_pr__nfet_01v8 is x17 of dac_mirror)
proc describe {vector} {
    set path [split [string range $vector [string length onoise.] end] .]
    set text "[bench::slurp [bench::env SIGNOFF_NETLIST]]\n[bench::slurp [file join $bench::root spice moolat.spice]]"
    set cell moolat
    set where {}
    foreach name [lrange $path 2 end-1] {
        set found ""
        foreach words [bench::subckt_lines $text $cell] {
            if {[lindex $words 0] eq $name} { set found $words; break }
        }
        if {$found eq ""} break
        set nodes [lsearch -all -inline -not -glob $found *=*]
        lappend where $name
        if {[string match sky130_fd_pr__* [lindex $nodes end]]} {
            set size [lmap p [lsearch -all -inline -regexp $found {^(w|l|nf|m)=}] {string map {= " "} $p}]
            return "xdut.[join $where .] in $cell, [string map {sky130_fd_pr__ ""} [lindex $nodes end]] [join $size], gate [lindex $nodes 2]"
        }
        set cell [lindex $nodes end]
    }
    return [join [lrange $path 1 end-1] .]
}

bench::main {
    set dir [bench::env SIGNOFF_DIR]
    foreach range {high low} {
        set log [noise_deck $range]
        set current [bench::echoed $log {*}[lmap code $codes {format current_$code}]]
        lassign $current zero - full
        if {$full <= 0 || abs($zero) > 1e-3 * $full} {
            error "noise: the operating points sink [join $current {, }] A at codes [join $codes {, }], $range range"
        }

        foreach code $codes {
            set data [read_noise $dir/noise_${range}_$code.data]
            set total [read_noise $dir/noise_${range}_${code}_total.data]
            set frequency [column $data frequency]
            set spectrum [column $data onoise_spectrum]
            foreach {name f} $spots {
                set density [lindex $spectrum [row_at $frequency $f]]
                bench::figure noise_${name}_pa_${range}_$code [expr {1e12 * $density / $load}]
            }
            bench::figure noise_rms_pa_${range}_$code [expr {1e12 * [lindex [column $total onoise_total] 0] / $load}]
            if {$code != 255} continue

            # contributions at 1 kHz as shares of the noise power, which they must add up to
            set k [row_at $frequency 1e3]
            set names [lindex $data 0]
            set row [lindex $data 1 $k]
            set index [dict create]
            set n 0
            foreach name $names { if {![dict exists $index $name]} { dict set index $name $n }; incr n }
            set whole [expr {[lindex $spectrum $k] ** 2}]
            set share [dict create other 0.0]
            foreach {instance label} $blocks { dict set share $label 0.0 }
            set sum 0.0
            set most -1.0
            set powers {}
            foreach device [device_totals $names] {
                set power [expr {[lindex $row [dict get $index $device]] ** 2}]
                set sum [expr {$sum + $power}]
                set block other
                foreach {instance label} $blocks {
                    if {[string match onoise?*.xdut.$instance.* $device]} { set block $label }
                }
                dict set share $block [expr {[dict get $share $block] + $power}]
                if {$power > $most} { set most $power; set largest $device }
                lappend powers $power
            }
            set alike [llength [lmap p $powers {if {$p < 0.99 * $most} continue; set p}]]
            set flicker 0.0
            foreach name [lsearch -all -inline -regexp $names {^onoise.+[._]1overf$}] {
                set flicker [expr {$flicker + [lindex $row [dict get $index $name]] ** 2}]
            }
            if {abs($sum - $whole) > 1e-3 * $whole} {
                error "noise: the contributions at 1 kHz add up to $sum V2/Hz, the output to $whole ($range range)"
            }
            puts "largest contributor at 1 kHz, $range range, code 255: [describe $largest] ($alike devices within 1 % of it)"
            bench::figure noise_largest_share_pct_${range}_255 [expr {100.0 * $most / $whole}]
            dict for {label p} $share { bench::figure noise_share_${label}_pct_${range}_255 [expr {100.0 * $p / $whole}] }
            bench::figure noise_flicker_share_pct_${range}_255 [expr {100.0 * $flicker / $whole}]
        }
    }
    bench::figure gradient_units [dict size [bench::units]] %d
}
