package require tcltest 2.5
namespace import ::tcltest::*
# files the tests make go to a folder of their own
set testdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] moolat-tests-[pid]]
file mkdir $testdir
configure -tmpdir $testdir

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl linearity.tcl]

proc case {name} { return [linearity::read_file [file join $::root tests cases $name]] }

proc figures {r} {
    list [format %.5f [dict get $r max_inl]] [dict get $r max_inl_code] \
        [format %.5f [dict get $r max_dnl]] [dict get $r max_dnl_code]
}

# extract's error, or accepted
proc rejection {args} {
    if {[catch {linearity::extract {*}$args} m]} { return $m }
    return accepted
}

proc ideal {n} { lmap k [lsearch -all [lrepeat $n x] x] {expr {125e-9 * $k}} }

test linearity-ideal {an ideal ramp: INL and DNL zero, lsb 125 nA} -body {
    set r [linearity::extract [case ramp-ideal.txt]]
    list [expr {[dict get $r max_inl] < 1e-9}] [expr {[dict get $r max_dnl] < 1e-9}] \
        [format %.4f [expr {1e9 * [dict get $r lsb]}]] [llength [dict get $r inl]] [llength [dict get $r dnl]]
} -result {1 1 125.0000 256 255}

test linearity-plus-0.3-at-128 {+0.3 LSB step error at 128: DNL 0.29847 there, INL +-0.14924 (by hand)} -body {
    # lsb = 255.3/255 LSB; dnl(128) = 1.3 x 255/255.3 - 1 = 76.2/255.3; inl(127) = -38.1/255.3,
    # inl(128) = +38.1/255.3: equal magnitudes, so max_inl's code is 127 or 128.
    set r [linearity::extract [case ramp-dnl-plus-0.3-at-128.txt]]
    list [format %.5f [dict get $r max_dnl]] [dict get $r max_dnl_code] \
        [format %.5f [dict get $r max_inl]] [expr {[dict get $r max_inl_code] in {127 128}}] \
        [format %+.5f [lindex [dict get $r inl] 127]] [format %+.5f [lindex [dict get $r inl] 128]] \
        [format %+.5f [lindex [dict get $r dnl] 127]] [format %+.5f [lindex [dict get $r dnl] 0]]
} -result {0.29847 128 0.14924 1 -0.14924 +0.14924 +0.29847 -0.00118}

test linearity-dnl-minus-0.9 {-0.9 LSB step error at 128 (a 0.1 LSB step): max |DNL| 0.89965, reported positive} -body {
    # lsb = 254.1/255 LSB; dnl(128) = 0.1 x 255/254.1 - 1 = -0.89965; inl(127) = 114.3/254.1 = 0.44982.
    set r [linearity::extract [case ramp-dnl-minus-0.9-at-128.txt]]
    list {*}[figures $r] [format %+.5f [lindex [dict get $r dnl] 127]]
} -result {0.44982 127 0.89965 128 -0.89965}

test linearity-step-minus-0.9 {a falling step of -0.9 LSB at 128: max |DNL| 1.90676, reported positive} -body {
    # lsb = 253.1/255 LSB; dnl(128) = -0.9 x 255/253.1 - 1 = -1.90676; |inl(127)| = |inl(128)| = 241.3/253.1.
    set r [linearity::extract [case ramp-step-minus-0.9-at-128.txt]]
    list [format %.5f [dict get $r max_dnl]] [dict get $r max_dnl_code] \
        [format %.5f [dict get $r max_inl]] [expr {[dict get $r max_inl_code] in {127 128}}] \
        [format %+.5f [lindex [dict get $r dnl] 127]]
} -result {1.90676 128 0.95338 1 -1.90676}

test linearity-offset {a constant offset changes nothing (endpoint line)} -body {
    set a [linearity::extract [case ramp-dnl-plus-0.3-at-128.txt]]
    set b [linearity::extract [lmap v [case ramp-dnl-plus-0.3-at-128.txt] {expr {$v + 1e-6}}]]
    expr {abs([dict get $a max_inl] - [dict get $b max_inl]) < 1e-9 && abs([dict get $a max_dnl] - [dict get $b max_dnl]) < 1e-9}
} -result 1

test linearity-bits-4 {bits 4: 16 values, a +0.5 LSB step error at code 8} -body {
    # lsb = 15.5/15; dnl(8) = 1.5 x 15/15.5 - 1 = 0.45161; inl(7) = -3.5/15.5 = -0.22581.
    set I [lmap k [lsearch -all [lrepeat 16 x] x] {expr {$k < 8 ? $k : $k + 0.5}}]
    figures [linearity::extract $I 4]
} -result {0.22581 7 0.45161 8}

# rejected input, design review R5

test linearity-reject-nan {a NaN (a failed point) is rejected, naming the code} -body {
    rejection [case ramp-nan-at-17.txt]
} -result {linearity: the value at code 17 is 'NaN', not a finite number}

test linearity-reject-count {255 values for 8 bits are rejected} -body {
    rejection [case ramp-255-values.txt]
} -result {linearity: 255 values for 8 bits, not 2^8 = 256}

test linearity-reject-count-257 {257 values for 8 bits are rejected} -body {
    rejection [concat [ideal 256] 1e-9]
} -result {linearity: 257 values for 8 bits, not 2^8 = 256}

test linearity-reject-falling {a falling ramp (lsb < 0) is rejected} -body {
    string match "linearity: the step of the endpoint line is -1.25e-07, not positive*falling or flat ramp*" \
        [rejection [case ramp-falling.txt]]
} -result 1

test linearity-reject-flat {a flat ramp (lsb = 0) is rejected} -body {
    string match "linearity: the step of the endpoint line is 0, not positive*falling or flat ramp*" \
        [rejection [case ramp-flat.txt]]
} -result 1

foreach {tag value} {inf Inf minus-inf -Inf empty {} word amps hex 0x10 overflow 1e400 unit 1.25e-7A nan-lower nan} {
    test linearity-reject-value-$tag "the value '$value' at code 5 is rejected" -body {
        rejection [lreplace [ideal 256] 5 5 $value]
    } -result "linearity: the value at code 5 is '$value', not a finite number"
}

foreach {tag bits} {zero 0 seventeen 17 octal 08 spaced { 8} word eight empty {} real 8.0 minus -8 plus +8} {
    test linearity-reject-bits-$tag "bits '$bits' is rejected" -body {
        rejection [ideal 256] $bits
    } -result "linearity: bits '$bits' is not a plain decimal integer from 1 to 16"
}

test linearity-read-file-comments {read_file skips comments and blank lines} -setup {
    set p [makeFile "# head\n1e-9 # trailing\n\n  2e-9\n" ramp-comments.txt]
} -body {
    linearity::read_file $p
} -cleanup { removeFile ramp-comments.txt } -result {1e-9 2e-9}

test linearity-read-file-two-values {read_file rejects two values on a line} -setup {
    set p [makeFile "1e-9 2e-9\n" ramp-two.txt]
} -body {
    list [catch {linearity::read_file $p} m] [string match "*ramp-two.txt:1 holds '1e-9 2e-9', not one value" $m]
} -cleanup { removeFile ramp-two.txt } -result {1 1}

cleanupTests
file delete -force $testdir
