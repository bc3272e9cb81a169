package require Tcl 8.6
set here [file dirname [file normalize [info script]]]

# known misses, a test name and its reason a line: a listed failure counts as failed but does not
# fail the run
proc read_misses {path} {
    set misses [dict create]
    if {![file exists $path]} { return $misses }
    set f [open $path]
    set i 0
    foreach line [split [read $f] \n] {
        incr i
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {![regexp {^(\S+)\s*#\s*(\S.*)$} $line -> name reason]} {
            close $f
            error "$path:$i: '$line' is not 'test-name # reason'"
        }
        dict set misses $name $reason
    }
    close $f
    return $misses
}

# one test file in a fresh interpreter; each case's outcome from tcltest's counters around it
proc run_file {path} {
    set i [interp create]
    $i eval [list set ::argv0 $path]
    $i eval { set ::argv {} }
    $i eval {
        package require tcltest 2.5
        set ::__results {}
        rename ::tcltest::test ::tcltest::__test
        proc ::tcltest::test {name args} {
            variable numTests
            set before [list $numTests(Passed) $numTests(Failed) $numTests(Skipped)]
            uplevel 1 [list ::tcltest::__test $name {*}$args]
            set after [list $numTests(Passed) $numTests(Failed) $numTests(Skipped)]
            foreach b $before a $after what {passed failed skipped} {
                if {$a > $b} { lappend ::__results [list $name $what] }
            }
            return
        }
    }
    set err ""
    if {[catch {$i eval [list source $path]} msg]} { set err $msg }
    set results [$i eval { set ::__results }]
    interp delete $i
    return [list $results $err]
}

if {[catch {read_misses [file join $here misses.txt]} misses]} {
    puts stderr "all.tcl: $misses"
    exit 1
}
set passed 0; set failed 0; set skipped 0
set unlisted {}; set listed {}; set file_errors {}
set files [lsort [glob -nocomplain -directory $here *.test]]
foreach path $files {
    lassign [run_file $path] results err
    if {$err ne ""} {
        lappend file_errors "[file tail $path]: $err"
        puts "==== [file tail $path] stopped with an error: $err"
    }
    foreach r $results {
        lassign $r name what
        switch -- $what {
            passed  { incr passed }
            skipped { incr skipped }
            failed  {
                incr failed
                if {[dict exists $misses $name]} { lappend listed $name } else { lappend unlisted $name }
            }
        }
    }
}

foreach name $listed { puts "known miss: $name ([dict get $misses $name])" }
foreach name $unlisted { puts "FAILED, not listed in tests/misses.txt: $name" }
dict for {name reason} $misses {
    if {$name ni $listed} { puts "note: $name is listed in tests/misses.txt but did not fail" }
}
if {$skipped} { puts "$skipped skipped" }
if {![llength $files]} { puts "no test files in $here" }
puts "$passed passed, $failed failed"
exit [expr {[llength $unlisted] || [llength $file_errors] || $passed + $failed == 0}]
