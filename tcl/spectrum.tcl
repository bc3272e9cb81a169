namespace eval spectrum {
    # twiddles by record length
    variable twiddles [dict create]
}

# a finite double written as a decimal number; NaN, Inf, hex, "" and words are refused
proc spectrum::Number {value where} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
            || ![string is double -strict $value]
            || [catch {expr {abs(double($value)) < Inf}} finite] || !$finite} {
        error "spectrum: $where is '$value', not a finite number"
    }
    return [expr {double($value)}]
}

proc spectrum::Check {record cycles} {
    set n [llength $record]
    if {$n < 16 || ($n & ($n - 1)) != 0} {
        error "spectrum: a record of $n samples, not a power of two of at least 16"
    }
    set top [expr {$n / 2 - 1}]
    if {![regexp {^[1-9][0-9]*$} $cycles] || [scan $cycles %d%c k rest] != 1 || $k > $top} {
        error "spectrum: cycles '$cycles' is not a plain decimal integer from 1 to $top"
    }
    set x {}
    set i 0
    foreach v $record {
        lappend x [spectrum::Number $v "the sample at index $i"]
        incr i
    }
    return [list $x $k]
}

proc spectrum::Twiddles {n} {
    variable twiddles
    if {![dict exists $twiddles $n]} {
        set c {}; set s {}
        set w [expr {2.0 * acos(-1) / $n}]
        for {set k 0} {$k < $n / 2} {incr k} {
            lappend c [expr {cos($w * $k)}]
            lappend s [expr {-sin($w * $k)}]
        }
        dict set twiddles $n [list $c $s]
    }
    return [dict get $twiddles $n]
}

# iterative radix-2, decimation in time; returns {re im} of bins 0..n-1
proc spectrum::Fft {x} {
    set n [llength $x]
    set bits 0
    while {(1 << $bits) < $n} { incr bits }
    set re [lrepeat $n 0.0]
    set im [lrepeat $n 0.0]
    for {set i 0} {$i < $n} {incr i} {
        set r 0
        set v $i
        for {set b 0} {$b < $bits} {incr b} {
            set r [expr {($r << 1) | ($v & 1)}]
            set v [expr {$v >> 1}]
        }
        lset re $r [lindex $x $i]
    }
    lassign [spectrum::Twiddles $n] cw sw
    for {set size 2} {$size <= $n} {incr size $size} {
        set half [expr {$size / 2}]
        set stride [expr {$n / $size}]
        for {set j 0} {$j < $half} {incr j} {
            set wr [lindex $cw [expr {$j * $stride}]]
            set wi [lindex $sw [expr {$j * $stride}]]
            for {set a $j} {$a < $n} {incr a $size} {
                set b [expr {$a + $half}]
                set br [lindex $re $b]
                set bi [lindex $im $b]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                set ar [lindex $re $a]
                set ai [lindex $im $a]
                lset re $b [expr {$ar - $tr}]
                lset im $b [expr {$ai - $ti}]
                lset re $a [expr {$ar + $tr}]
                lset im $a [expr {$ai + $ti}]
            }
        }
    }
    return [list $re $im]
}

# one-sided amplitude of bins 0..n/2 (a sine of amplitude A reads A in its bin)
proc spectrum::Amplitudes {x} {
    set n [llength $x]
    lassign [spectrum::Fft $x] re im
    set out {}
    for {set k 0} {$k <= $n / 2} {incr k} {
        set scale [expr {$k == 0 || $k == $n / 2 ? 1.0 / $n : 2.0 / $n}]
        lappend out [expr {$scale * hypot([lindex $re $k], [lindex $im $k])}]
    }
    return $out
}

proc spectrum::sfdr {record cycles} {
    lassign [spectrum::Check $record $cycles] x k
    set a [spectrum::Amplitudes $x]
    set fundamental [lindex $a $k]
    if {!($fundamental > 0)} { error "spectrum: bin $k holds no fundamental" }
    set spur 0.0
    set spur_bin 1
    for {set b 1} {$b < [llength $a]} {incr b} {
        if {$b != $k && [lindex $a $b] > $spur} {
            set spur [lindex $a $b]
            set spur_bin $b
        }
    }
    # a pure tone leaves no spur at all
    set sfdr [expr {$spur > 0 ? 20.0 * log10($fundamental / $spur) : Inf}]
    return [dict create sfdr_dbc $sfdr spur_bin $spur_bin fundamental $fundamental]
}

# dBc of bins 0..n/2; an empty bin is written at -300 dBc
proc spectrum::levels {record cycles} {
    lassign [spectrum::Check $record $cycles] x k
    set a [spectrum::Amplitudes $x]
    set fundamental [lindex $a $k]
    if {!($fundamental > 0)} { error "spectrum: bin $k holds no fundamental" }
    lmap v $a {expr {$v > $fundamental * 1e-15 ? 20.0 * log10($v / $fundamental) : -300.0}}
}

proc spectrum::write {path record cycles rate} {
    if {!([spectrum::Number $rate "the update rate"] > 0)} {
        error "spectrum: the update rate '$rate' is not positive"
    }
    set levels [spectrum::levels $record $cycles]
    set n [llength $record]
    set f [open $path w]
    puts $f "frequency_hz level_dbc"
    set k 0
    foreach level $levels {
        puts $f [format "%.6g %.4f" [expr {$k * $rate / $n}] $level]
        incr k
    }
    close $f
}
