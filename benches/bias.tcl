source [file join [file dirname [info script]] .. tcl bench.tcl]

# probe of 255 unit stacks, M1 under M2 as in dac_unit
proc probe {} {
    return [join [list \
        "xprobe_m2 out vbc n 0 sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=255 mult=255" \
        "xprobe_m1 n vbn 0 0 sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=255 mult=255"] \n]
}

proc deck {name title lines control} {
    set deck "[bench::env SIGNOFF_DIR]/$name.sp"
    bench::write $deck [join [list "* $title" \
        ".include [bench::env SIGNOFF_HEADER]" ".include [bench::env SIGNOFF_NETLIST]" \
        [bench::options dc] "xbias vbn vbc vdg 0 hold hold_n dummy_on restart vdd 0 dac_bias" "vdd vdd 0 [bench::vdd]" [probe] \
        {*}$lines ".control" "set num_threads=1" {*}$control ".endc" ".end"] \n]
    return [bench::ngspice $deck]
}

bench::main {
    set dir [bench::env SIGNOFF_DIR]
    set unit 125e-9

    # VBN for the nominal unit current of high range, probe at 0.6 V
    set log [deck bias_vbn "bias: VBN for 255 units of 125 nA at OUT 0.6 V" \
        [list "vout out 0 0.6" "bvbn vbn 0 v = 0.45 + 1e8 * ([expr {255 * $unit}] + i(vout))" ".nodeset v(vbn)=0.45"] \
        [list "op" "let v = v(vbn)" "echo figure vbn \$&v"]]
    set vbn [lindex [bench::echoed $log vbn] 0]

    # VBN held, OUT swept
    set log [deck bias "bias: VBN held at $vbn V, OUT swept 0.35-1.2 V" \
        [list "vout out 0 0.6" "vbn vbn 0 $vbn"] \
        [list "set wr_singlescale" "set wr_vecnames" "op" \
            "let v = v(vbc)" "echo figure vbc \$&v" \
            "let v = v(vdg)" "echo figure vdg \$&v" \
            "let i = -vdd#branch" "echo figure idd \$&i" \
            "let i = -vout#branch" "echo figure fs06 \$&i" \
            "dc vout 0.35 1.2 0.01" "wrdata $dir/bias.data vout#branch"]]
    lassign [bench::echoed $log vbc vdg idd fs06] vbc vdg idd fs06

    # the probe sinks what vout delivers, so vout#branch is negative
    set i [bench::sunk [dict get [bench::read_data $dir/bias.data] vout#branch]]
    if {[llength $i] != 86} { error "bias: [llength $i] points in the sweep, not 86" }
    set lsb [expr {$fs06 / 255.0}]
    if {$lsb <= 0} { error "bias: the probe sinks $fs06 A at 0.6 V" }

    bench::figure fs_shift_lsb [expr {([tcl::mathfunc::max {*}$i] - [tcl::mathfunc::min {*}$i]) / $lsb}]
    bench::figure vbc_v $vbc
    bench::figure vbn_v $vbn
    bench::figure vdg_v $vdg
    bench::figure idd_ua [expr {1e6 * $idd}]
    bench::figure probe_ua [expr {1e6 * $fs06}]
}
