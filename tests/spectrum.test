package require tcltest 2.5
namespace import ::tcltest::*
# files the tests make go to a folder of their own, not the project
set testdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] moolat-spectrum-[pid]]
file mkdir $testdir
configure -tmpdir $testdir

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl spectrum.tcl]

set pi [expr {acos(-1)}]

# tones: a list of {bin amplitude phase}, summed over n samples
proc tones {n args} {
    set x {}
    for {set i 0} {$i < $n} {incr i} {
        set v 0.0
        foreach t $args {
            lassign $t bin amplitude phase
            set v [expr {$v + $amplitude * sin(2.0 * $::pi * $bin * $i / $n + $phase)}]
        }
        lappend x $v
    }
    return $x
}

proc rejection {args} {
    if {[catch {spectrum::sfdr {*}$args} m]} { return $m }
    return accepted
}

test spectrum-third-harmonic {a third harmonic 60 dB down reads 60 dBc within 0.5 dB} -body {
    set r [spectrum::sfdr [tones 4096 {41 1.0 0} {123 1e-3 0.7}] 41]
    list [expr {abs([dict get $r sfdr_dbc] - 60.0) < 0.5}] [dict get $r spur_bin] \
        [format %.6f [dict get $r fundamental]]
} -result {1 123 1.000000}

test spectrum-offset {a dc offset is not a spur} -body {
    set r [spectrum::sfdr [lmap v [tones 1024 {41 1.0 0} {123 1e-3 0}] {expr {$v + 5.0}}] 41]
    list [format %.3f [dict get $r sfdr_dbc]] [dict get $r spur_bin]
} -result {60.000 123}

foreach {tag low high bin} {lower-larger 3e-3 1e-3 7 higher-larger 1e-3 3e-3 300} {
    test spectrum-spur-order-$tag "two spurs, bins 7 and 300: the larger is found ($tag)" -body {
        set r [spectrum::sfdr [tones 1024 {41 1.0 0.2} [list 7 $low 1.1] [list 300 $high 2.3]] 41]
        list [format %.3f [dict get $r sfdr_dbc]] [dict get $r spur_bin]
    } -result [list [format %.3f [expr {-20.0 * log10(3e-3)}]] $bin]
}

test spectrum-spur-nyquist {a spur in bin n/2 reads its own amplitude} -body {
    set x [tones 64 {5 1.0 0}]
    set i 0
    set x [lmap v $x {expr {$v + ([incr i] % 2 ? 0.01 : -0.01)}}]
    set r [spectrum::sfdr $x 5]
    list [format %.3f [dict get $r sfdr_dbc]] [dict get $r spur_bin]
} -result {40.000 32}

test spectrum-fft-against-dft {16 samples: the levels match a direct transform} -body {
    set x {0.3 -1.2 2.5 0.0 1.1 -0.4 0.9 3.3 -2.2 0.5 0.05 1.7 -0.8 0.6 -1.9 2.0}
    set n 16
    set direct {}
    for {set k 0} {$k <= $n / 2} {incr k} {
        set re 0.0; set im 0.0
        for {set i 0} {$i < $n} {incr i} {
            set re [expr {$re + [lindex $x $i] * cos(2.0 * $::pi * $k * $i / $n)}]
            set im [expr {$im - [lindex $x $i] * sin(2.0 * $::pi * $k * $i / $n)}]
        }
        lappend direct [expr {hypot($re, $im) * ($k == 0 || $k == $n / 2 ? 1.0 : 2.0) / $n}]
    }
    set levels [spectrum::levels $x 3]
    set worst 0.0
    foreach d $direct l $levels {
        set e [expr {abs(20.0 * log10($d / [lindex $direct 3]) - $l)}]
        if {$e > $worst} { set worst $e }
    }
    expr {$worst < 1e-9}
} -result 1

# Ideal 8-bit quantisation of a full-scale sine (amplitude 127.5 LSB) leaves an error of q^2/12
# against a signal of 127.5^2/2: 10 log10(6 x 127.5^2) = 49.9 dBc in all. 41 cycles in 4096 are
# coprime, so every sample has its own phase, no code pattern repeats and the error spreads over
# harmonics. No spur can hold more than the whole error, so SFDR >= 49.9 dB; the 2046 bins other
# than dc and the fundamental share it, so the largest holds at least their mean and
# SFDR <= 49.9 + 10 log10(2046) = 83.0 dB.
test spectrum-quantised-8-bit {an 8-bit full-scale sine, 41 cycles in 4096: SFDR inside 49.9 to 83.0 dB} -body {
    set x [lmap v [tones 4096 {41 127.5 0}] {expr {round(127.5 + $v)}}]
    set r [spectrum::sfdr $x 41]
    list [expr {[dict get $r sfdr_dbc] >= 49.9 && [dict get $r sfdr_dbc] <= 83.0}] \
        [expr {abs([dict get $r fundamental] - 127.5) < 0.5}]
} -result {1 1}

test spectrum-levels {levels: n/2 + 1 bins, 0 dBc at the fundamental, the spur at -60 dBc} -body {
    set l [spectrum::levels [tones 256 {9 2.0 0} {27 2e-3 0}] 9]
    list [llength $l] [format %.3f [lindex $l 9]] [format %.3f [lindex $l 27]]
} -result {129 0.000 -60.000}

test spectrum-write {write: a header, then frequency and level of bins 0..n/2} -setup {
    set path [file join $testdir spectrum.txt]
} -body {
    spectrum::write $path [tones 64 {5 1.0 0} {15 1e-2 0}] 5 100e3
    set f [open $path]
    set lines [split [string trim [read $f]] \n]
    close $f
    list [llength $lines] [lindex $lines 0] [lindex $lines 6] [lindex $lines 16]
} -cleanup { file delete $path } -result {34 {frequency_hz level_dbc} {7812.5 0.0000} {23437.5 -40.0000}}

test spectrum-write-rate {write rejects a rate that is not a positive number} -body {
    list [catch {spectrum::write [file join $testdir never.txt] [tones 16 {1 1.0 0}] 1 0} m] $m \
        [catch {spectrum::write [file join $testdir never.txt] [tones 16 {1 1.0 0}] 1 fast} m] $m
} -result {1 {spectrum: the update rate '0' is not positive} 1 {spectrum: the update rate is 'fast', not a finite number}}

foreach {tag n} {not-power-of-two 1000 too-short 8 empty 0} {
    test spectrum-reject-length-$tag "a record of $n samples is rejected" -body {
        rejection [lrepeat $n 0.5] 3
    } -result "spectrum: a record of $n samples, not a power of two of at least 16"
}

foreach {tag cycles} {zero 0 half 512 above 600 negative -3 real 2.5 octal 041 word many empty {}} {
    test spectrum-reject-cycles-$tag "cycles '$cycles' in 1024 is rejected" -body {
        rejection [tones 1024 {41 1.0 0}] $cycles
    } -result "spectrum: cycles '$cycles' is not a plain decimal integer from 1 to 511"
}

foreach {tag value} {nan NaN inf Inf minus-inf -Inf word volts empty {}} {
    test spectrum-reject-sample-$tag "a sample '$value' at index 17 is rejected" -body {
        rejection [lreplace [tones 1024 {41 1.0 0}] 17 17 $value] 41
    } -result "spectrum: the sample at index 17 is '$value', not a finite number"
}

test spectrum-reject-silent {a record with nothing in the fundamental's bin is rejected} -body {
    rejection [lrepeat 64 0.25] 5
} -result {spectrum: bin 5 holds no fundamental}

cleanupTests
file delete -force $testdir
