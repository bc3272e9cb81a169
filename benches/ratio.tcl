# ratio: full-scale ratio between the ranges (specification row range_ratio; review R6).
# Code 255, the TIA load, the Latin-square gradient applied; one operating point a range.
# Prints: fs_ratio (high over low), fs_high_ua, fs_low_ua, gradient_units.
source [file join [file dirname [info script]] .. tcl bench.tcl]

bench::main {
    set dir [bench::env SIGNOFF_DIR]
    set vdd [bench::vdd]
    set latin [bench::shifts latin]
    set ctl [list "set num_threads=1" [bench::read_base] [bench::write_shifts $latin latin]]
    foreach range {high low} level [list $vdd 0] {
        lappend ctl "alter vrange dc = $level" "op" "let fs = -vload#branch" "echo figure fs_$range \$&fs"
    }
    set deck "$dir/ratio.sp"
    bench::write $deck [join [list [bench::head "ratio: code 255, both ranges" dc] \
        [bench::dut] [bench::tia_load] [bench::code_decoder] \
        "vcode code 0 255" "vrange range 0 $vdd" "vle le 0 $vdd" \
        ".control" {*}$ctl ".endc" ".end"] \n]
    set log [bench::ngspice $deck]
    set units [bench::check_readback $log $latin latin]
    set fs [bench::echoed $log fs_high fs_low]
    lassign $fs hi lo
    if {$lo <= 0} { error "ratio: low-range full scale is $lo A" }
    bench::figure fs_ratio [expr {$hi / $lo}]
    bench::figure fs_high_ua [expr {1e6 * $hi}]
    bench::figure fs_low_ua [expr {1e6 * $lo}]
    bench::figure gradient_units $units %d
}
