# iq: quiescent supply current (specification row iq; design review R8).
# I(VDD) alone (DUMP, IREF and the load on their own sources), from a transient (a DC point of the
# decoder could fall back to a transient one and leave a latch undecided), both ranges, codes 0 and
# 255, each the mean over 1-2 us of a 2 us run from its operating point. The Latin-square gradient
# is applied, as in every bench that holds the array.
# Prints: iq_ua four times (high 0, high 255, low 0, low 255), gradient_units.
source [file join [file dirname [info script]] .. tcl bench.tcl]

bench::main {
    set dir [bench::env SIGNOFF_DIR]
    set vdd [bench::vdd]
    set latin [bench::shifts latin]
    set ctl [list "set num_threads=1" [bench::read_base] [bench::write_shifts $latin latin]]
    set cases {}
    foreach range {high low} level [list $vdd 0] {
        foreach code {0 255} {
            lappend cases ${range}_$code
            lappend ctl "alter vrange dc = $level" "alter vcode dc = $code" "tran 10n 2u" \
                "meas tran iq_$range$code avg vdd#branch from=1u to=2u" \
                "echo figure ${range}_$code \$&iq_$range$code" "destroy all"
        }
    }
    set deck "$dir/iq.sp"
    bench::write $deck [join [list [bench::head "iq: I(VDD), both ranges, codes 0 and 255" tran] \
        [bench::dut] [bench::tia_load] [bench::code_decoder] \
        "vcode code 0 0" "vrange range 0 $vdd" "vle le 0 $vdd" \
        ".control" {*}$ctl ".endc" ".end"] \n]
    set log [bench::ngspice $deck]
    set units [bench::check_readback $log $latin latin]
    # vdd#branch is the current into the source's + node: the supply delivers it, so it is negative.
    foreach v [bench::echoed $log {*}$cases] { bench::figure iq_ua [expr {-1e6 * $v}] }
    bench::figure gradient_units $units %d
}
