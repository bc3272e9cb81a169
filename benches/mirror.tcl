source [file join [file dirname [info script]] .. tcl bench.tcl]

bench::main {
    set dir [bench::env SIGNOFF_DIR]
    set vdd [bench::vdd]
    set lines [list [bench::head "mirror: the drawn mirror alone, a probe of 255 unit stacks at 0.6 V" dc] \
        "xmir iref vbn vbc rng rng_n vdd 0 0 0 vdd 0 dac_mirror" "vdd vdd 0 $vdd" [bench::reference $vdd] \
        [bench::driven rng $vdd] [bench::driven rng_n 0]]

    # probe: the full-scale code's 255 unit stacks on VBN and VBC, drains at the load's 0.6 V
    lappend lines \
        "xp1 pn vbn 0 0 sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=255 mult=255" \
        "xp2 pd vbc pn 0 sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=255 mult=255" \
        "vprobe pd 0 0.6"

    # VBC as in the array bench: a copy of the cascode carrying 30 unit currents from a source.
    # dac_bias stays out, so that the row judges the mirror alone.
    lappend lines "ibc vdd vbc 3.75u" \
        "xbc vbc vbc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58"

    set ctl [list "set num_threads=1"]
    foreach range {high low} rng [list $vdd 0] rng_n [list 0 $vdd] unit {0.125e-6 0.03125e-6} {
        lappend ctl "alter vrng dc = $rng" "alter vrng_n dc = $rng_n" \
            "alter ibc dc = [format %g [expr {30 * $unit}]]" "op" \
            "let i = -vprobe#branch" "echo figure ${range}_probe \$&i" \
            "let v = v(vbn)" "echo figure ${range}_vbn \$&v"
    }
    set deck "$dir/mirror.sp"
    bench::write $deck [join [concat $lines ".control" $ctl ".endc" ".end"] \n]
    set log [bench::ngspice $deck]
    lassign [bench::echoed $log high_probe low_probe high_vbn low_vbn] high low vbn_high vbn_low
    if {$low <= 0} { error "mirror: the probe carries $low A at low range" }
    bench::figure fs_ratio [expr {$high / $low}]
    bench::figure fs_high_ua [expr {1e6 * $high}]
    bench::figure fs_low_ua [expr {1e6 * $low}]
    bench::figure vbn_high_mv [expr {1e3 * $vbn_high}]
    bench::figure vbn_low_mv [expr {1e3 * $vbn_low}]
}
