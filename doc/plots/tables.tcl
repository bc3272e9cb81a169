source [file join [file dirname [file normalize [info script]]] .. .. tcl bench.tcl]

if {[llength $argv] != 2} { puts stderr "usage: tclsh tables.tcl SPEC_FOLDER TABLE_FOLDER"; exit 2 }
lassign $argv spec tables
file mkdir $tables

# the current a data file's source delivers, which the DAC sinks
proc sunk {path {branch vload#branch}} { bench::sunk [dict get [bench::read_data $path] $branch] }

proc table {path header rows} {
    set f [open $path w]
    puts $f $header
    foreach row $rows { puts $f [join [lmap v $row {format %.6g $v}] " "] }
    close $f
}

# dnl of code 0 is written as 0 so that every column has 256 rows
proc inl_dnl {currents} {
    set r [linearity::extract $currents 8]
    list [dict get $r inl] [concat 0.0 [dict get $r dnl]]
}

# inl and dnl of the latin square and the sequential placement, tt
set names {}; set data {}
foreach place {latin seq} {
    foreach range {high low} {
        lassign [inl_dnl [sunk [file join $spec inl tt inl_${place}_$range.data]]] inl dnl
        lappend names inl_${place}_$range dnl_${place}_$range
        lappend data $inl $dnl
    }
}
set rows {}
for {set k 0} {$k < 256} {incr k} { lappend rows [concat $k [lmap c $data {lindex $c $k}]] }
table [file join $tables inl_dnl.dat] "code $names" $rows

# mismatch samples, one column each
set inls {}; set dnls {}
for {set s 1} {$s <= 50} {incr s} {
    lassign [inl_dnl [sunk [file join $spec inl_mc ss_sample_$s inl_mc.data]]] inl dnl
    lappend inls $inl; lappend dnls $dnl
}
foreach what {inl dnl} list [list $inls $dnls] {
    set rows {}
    for {set k 0} {$k < 256} {incr k} { lappend rows [concat $k [lmap c $list {lindex $c $k}]] }
    set header code
    for {set s 1} {$s <= 50} {incr s} { lappend header sample_$s }
    table [file join $tables mismatch_$what.dat] $header $rows
}

# step: error against the settled point at code 128 in its own LSB (a 128th of it), as the bench takes it
foreach range {high low} {
    set dir [file join $spec step tt]
    set final [lindex [bench::echoed [file join $dir step_dc.log] i_$range] 0]
    set lsb [expr {$final / 128.0}]
    set rows {}
    foreach t [dict get [bench::read_data [file join $dir step_$range.data]] time] i [sunk [file join $dir step_$range.data]] {
        lappend rows [list [expr {1e6 * ($t - 200.5e-9)}] [expr {1e6 * $i}] [expr {($i - $final) / $lsb}]]
    }
    table [file join $tables step_$range.dat] "time_us current_ua error_lsb" $rows
}

# compliance: full scale against its value at 0.6 V, in LSB (a 255th of that value)
foreach corner {tt ss ss_hot ff} {
    foreach range {high low} {
        set dir [file join $spec compliance ${corner}_vdd_1.6]
        set fs [lindex [bench::echoed [file join $dir compliance_$range.log] fs06] 0]
        set rows {}
        set path [file join $dir compliance_$range.data]
        foreach v [dict get [bench::read_data $path] v-sweep] i [sunk $path vout#branch] {
            lappend rows [list $v [expr {1e6 * $i}] [expr {255.0 * ($i - $fs) / $fs}]]
        }
        table [file join $tables compliance_${corner}_$range.dat] "vout_v current_ua shift_lsb" $rows
    }
}

# full-scale steps: error against full scale, then against zero, in LSB (a 255th of full scale)
foreach corner {tt ff} {
    foreach range {high low} {
        set dir [file join $spec fullscale_$range $corner]
        set final [lindex [bench::echoed [file join $dir fullscale_dc.log] i_$range] 0]
        set lsb [expr {$final / 255.0}]
        set path [file join $dir fullscale_$range.data]
        set current [sunk $path]
        set zero [lindex $current 0]
        set rows {}
        set fall ""
        foreach t [dict get [bench::read_data $path] time] i $current {
            if {$t < 200.5e-9} continue
            if {$fall eq "" && $t > 1e-6 && $i < 0.5 * $final} { set fall 1 }
            set target [expr {$fall eq "" ? $final : $zero}]
            lappend rows [list [expr {1e6 * ($t - 200.5e-9)}] [expr {1e6 * $i}] [expr {($i - $target) / $lsb}]]
        }
        table [file join $tables fullscale_${corner}_$range.dat] "time_us current_ua error_lsb" $rows
    }
}

# power-down at code 255, tt: the sunk current and VBN through entry and release, each against its
# level before entry
set entry 2e-6
set release [expr {$entry + 1e-3}]
foreach range {high low} {
    set path [file join $spec wake tt wake_${range}_255.data]
    set cols [bench::read_data $path]
    set time [dict get $cols time]
    set current [bench::sunk [dict get $cols vload#branch]]
    set vbn [dict get $cols xdut.vbn]
    set i0 [bench::at $time $current $entry]
    set v0 [bench::at $time $vbn $entry]
    set lsb [expr {$i0 / 255.0}]
    foreach edge [list $entry $release] name {entry release} before {0.5e-6 2e-6} after {3e-6 25e-6} {
        set rows {}
        foreach t $time i $current v $vbn {
            if {$t < $edge - $before || $t > $edge + $after} continue
            lappend rows [list [expr {1e6 * ($t - $edge)}] [expr {1e6 * $i}] [expr {($i - $i0) / $lsb}] [expr {1e3 * ($v - $v0)}]]
        }
        table [file join $tables wake_${name}_$range.dat] "time_us current_ua error_lsb vbn_mv" $rows
    }
}
