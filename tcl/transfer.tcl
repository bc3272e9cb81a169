source [file join [file dirname [info script]] linearity.tcl]
source [file join [file dirname [info script]] bench.tcl]

if {[llength $argv] != 1} { puts stderr "usage: tclsh tcl/transfer.tcl RUN_FOLDER"; exit 2 }
set dir [lindex $argv 0]
# the Latin-square run, gradient applied
foreach range {high low} {
    set f [file join $dir inl_latin_$range.data]
    if {![file exists $f]} { puts stderr "transfer.tcl: no $f (run the inl bench first)"; exit 1 }
    set i($range) [bench::sunk [dict get [bench::read_data $f] vload#branch]]
    set r($range) [linearity::extract $i($range) 8]
}
puts [format "%4s  %11s %7s %7s  %11s %7s %7s" code "high nA" INL DNL "low nA" INL DNL]
for {set k 0} {$k < 256} {incr k} {
    set line [format %4d $k]
    foreach range {high low} {
        set dnl [expr {$k == 0 ? 0.0 : [lindex [dict get $r($range) dnl] [expr {$k - 1}]]}]
        append line [format "  %11.4f %7.3f %7.3f" [expr {1e9 * [lindex $i($range) $k]}] \
            [lindex [dict get $r($range) inl] $k] $dnl]
    }
    puts $line
}
foreach range {high low} {
    puts [format "%s range: LSB %.4f nA, max |INL| %.3f LSB, max |DNL| %.3f LSB" $range \
        [expr {1e9 * [dict get $r($range) lsb]}] [dict get $r($range) max_inl] [dict get $r($range) max_dnl]]
}
