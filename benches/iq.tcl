source [file join [file dirname [info script]] .. tcl bench.tcl]

# I(VDD) from a transient: a DC point could leave a latch undecided
bench::main {
    foreach range {high low} level {1 0} {
        foreach code {0 255} {
            set log [bench::decoder_deck iq_${range}_$code tran $code $level [list [bench::tia_load]] \
                [list "tran 10n 2u" "meas tran iq avg vdd#branch from=1u to=2u" "echo figure iq \$&iq"]]
            # the supply delivers it, so vdd#branch is negative
            bench::figure iq_ua [expr {-1e6 * [lindex [bench::echoed $log iq] 0]}]
        }
    }
    bench::figure gradient_units [dict size [bench::units]] %d
}
