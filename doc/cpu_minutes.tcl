# one ngspice thread a run, so a run folder's span from its first file to its last is that run's
# CPU time; mismatch samples add up under their corner
if {[llength $argv] != 1} {
    puts stderr "usage: tclsh doc/cpu_minutes.tcl build/signoff/NAME"
    exit 2
}
set spec [file join [lindex $argv 0] spec]
if {![file isdirectory $spec]} {
    puts stderr "cpu_minutes: no run folders under $spec"
    exit 1
}
set minutes [dict create]
set corners {}
foreach bench [lsort [glob -nocomplain -directory $spec -type d *]] {
    foreach run [glob -nocomplain -directory $bench -type d *] {
        set times [lmap f [glob -nocomplain -directory $run *] {file mtime $f}]
        if {![llength $times]} continue
        regsub {_sample_\d+$} [file tail $run] "" corner
        if {$corner ni $corners} { lappend corners $corner }
        dict update minutes [file tail $bench] row {
            dict incr row $corner [expr {[tcl::mathfunc::max {*}$times] - [tcl::mathfunc::min {*}$times]}]
        }
    }
}
set corners [lsort $corners]
puts "| bench | [join $corners { | }] | total |"
puts "|---|[string repeat ---| [llength $corners]]---|"
set all 0
dict for {bench row} $minutes {
    set cells {}
    set sum 0
    foreach corner $corners {
        if {[dict exists $row $corner]} {
            set s [dict get $row $corner]
            lappend cells [format %.1f [expr {$s / 60.0}]]
            incr sum $s
        } else {
            lappend cells -
        }
    }
    incr all $sum
    puts "| $bench | [join $cells { | }] | [format %.1f [expr {$sum / 60.0}]] |"
}
puts "| all | [join [lmap c $corners {set c ""}] { | }] | [format %.1f [expr {$all / 60.0}]] |"
