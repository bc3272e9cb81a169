# compliance: output compliance (specification row compliance; design review R1 and R10).
# Code 255, high range, the supply as signoff sets it (1.6 V), OUT driven by a source and swept
# from 0.35 V to 1.2 V in 10 mV steps; the Latin-square gradient applied.
# Prints: fs_shift_lsb (largest change of the full-scale current over the sweep, in LSB of the
# current at OUT = 0.6 V), unit_rout_gohm (255 x dV/dI of the full scale at OUT = 0.35 V, from the
# first 10 mV step), and the headroom of one unit of each switched group (T1..T15, B3..B0):
# m1_margin_mv = V(N) - vdsat(M1) - 100 mV and m2_margin_mv = V(S) - V(N) - vdsat(M2) - 60 mV at
# OUT = 0.35 V, s_margin_mv = V(S) - (vdsat(M1) + 100 mV) - (vdsat(M2) + 60 mV) - 50 mV at
# OUT = 1.2 V; each the smallest over the groups.
source [file join [file dirname [info script]] .. tcl bench.tcl]

# One unit a switched net: the first in (r, c) order.
proc probes {} {
    set pick [dict create]
    dict for {rc name} [bench::units] {
        set net [placement::net {*}$rc 16]
        if {$net ne "BT" && ![dict exists $pick $net]} { dict set pick $net $name }
    }
    return $pick
}

# The vectors the headroom lines read (saved for every analysis of the deck).
proc headroom_saves {pick} {
    set v {vout#branch}
    dict for {net name} $pick {
        set m "@m.xdut.xarr.xu_$name"
        lappend v "xdut.[string tolower $net]" "xdut.xarr.xu_$name.n" \
            "$m.xm1.msky130_fd_pr__nfet_01v8\[vdsat\]" "$m.xm2.msky130_fd_pr__nfet_01v8\[vdsat\]"
    }
    return "save [join $v]"
}

proc headroom_lines {tag pick} {
    set lines {}
    dict for {net name} $pick {
        set m "@m.xdut.xarr.xu_$name"
        lappend lines "let s = v(xdut.[string tolower $net])" "let nn = v(xdut.xarr.xu_$name.n)" \
            "let d1 = $m.xm1.msky130_fd_pr__nfet_01v8\[vdsat\]" \
            "let d2 = $m.xm2.msky130_fd_pr__nfet_01v8\[vdsat\]" \
            "echo headroom $tag $net \$&s \$&nn \$&d1 \$&d2"
    }
    return $lines
}

bench::main {
    set dir [bench::env SIGNOFF_DIR]
    set vdd [bench::vdd]
    set latin [bench::shifts latin]
    set pick [probes]
    set ctl [list "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        [bench::read_base] [bench::write_shifts $latin latin] \
        [headroom_saves $pick] "dc vout 0.35 1.2 0.01" "wrdata $dir/compliance.data vout#branch" "destroy all" \
        "alter vout dc = 0.35" "op" {*}[headroom_lines low $pick] \
        "alter vout dc = 1.2" "op" {*}[headroom_lines high $pick] \
        "alter vout dc = 0.6" "op" "let fs = -vout#branch" "echo figure fs06 \$&fs"]
    set deck "$dir/compliance.sp"
    bench::write $deck [join [list [bench::head "compliance: code 255, high range, OUT 0.35-1.2 V" dc] \
        [bench::dut] [bench::code_decoder] "vout out 0 0.35" \
        "vcode code 0 255" "vrange range 0 $vdd" "vle le 0 $vdd" \
        ".control" {*}$ctl ".endc" ".end"] \n]
    set log [bench::ngspice $deck]
    set units [bench::check_readback $log $latin latin]
    # vout#branch is the current into the source's + node: the DAC sinks it, so it is negative.
    set i {}
    foreach v [dict get [bench::read_data $dir/compliance.data] vout#branch] { lappend i [expr {-$v}] }
    if {[llength $i] != 86} { error "compliance: [llength $i] points in the sweep, not 86" }
    lassign [bench::echoed $log fs06] fs06
    set lsb [expr {$fs06 / 255.0}]
    if {$lsb <= 0} { error "compliance: full scale at 0.6 V is $fs06 A" }
    set shift [expr {([tcl::mathfunc::max {*}$i] - [tcl::mathfunc::min {*}$i]) / $lsb}]
    set di [expr {[lindex $i 1] - [lindex $i 0]}]
    if {$di == 0} { error "compliance: no change of full scale over the first step: Rout not measurable" }
    set rout [expr {255 * 0.01 / $di / 1e9}]
    set m1 1e9; set m2 1e9; set sm 1e9; set count 0
    foreach line [split [bench::slurp $log] \n] {
        if {![regexp {^headroom (low|high) (\S+) (\S+) (\S+) (\S+) (\S+)} $line -> tag net s nn d1 d2]} continue
        incr count
        if {$tag eq "low"} {
            set m1 [expr {min($m1, 1e3 * ($nn - $d1 - 0.1))}]
            set m2 [expr {min($m2, 1e3 * ($s - $nn - $d2 - 0.06))}]
        } else {
            set sm [expr {min($sm, 1e3 * ($s - ($d1 + 0.1) - ($d2 + 0.06) - 0.05))}]
        }
    }
    if {$count != 2 * [dict size $pick] || [dict size $pick] != 19} {
        error "compliance: $count headroom lines for [dict size $pick] groups"
    }
    bench::figure fs_shift_lsb $shift
    bench::figure unit_rout_gohm $rout
    bench::figure m1_margin_mv $m1
    bench::figure m2_margin_mv $m2
    bench::figure s_margin_mv $sm
    bench::figure gradient_units $units %d
}
