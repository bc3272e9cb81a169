namespace eval linearity {}

# a finite decimal number (1.25e-07, -3, .5); NaN, Inf, an overflow, hex, "" and words are rejected
proc linearity::Number {value where} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
            || ![string is double -strict $value]
            || [catch {expr {abs(double($value)) < Inf}} finite] || !$finite} {
        error "linearity: $where is '$value', not a finite number"
    }
    return [expr {double($value)}]
}

# endpoint INL (the line through the first and last codes) and DNL against that line's step:
#   lsb     = (I[N-1] - I[0]) / (N - 1)
#   inl(k)  = (I[k] - I[0]) / lsb - k                 k = 0..N-1
#   dnl(k)  = (I[k] - I[k-1]) / lsb - 1               k = 1..N-1
# max_inl and max_dnl are magnitudes, at the first such code on a tie
proc linearity::extract {currents {bits 8}} {
    if {![regexp {^[1-9][0-9]?$} $bits] || [scan $bits %d b] != 1 || $b < 1 || $b > 16} {
        error "linearity: bits '$bits' is not a plain decimal integer from 1 to 16"
    }
    set n [expr {1 << $b}]
    if {[llength $currents] != $n} {
        error "linearity: [llength $currents] values for $b bits, not 2^$b = $n"
    }
    set I {}
    set k 0
    foreach v $currents {
        lappend I [linearity::Number $v "the value at code $k"]
        incr k
    }
    set i0 [lindex $I 0]
    set lsb [expr {([lindex $I end] - $i0) / ($n - 1)}]
    if {!($lsb > 0)} {
        error "linearity: the step of the endpoint line is [format %g $lsb], not positive\
            (code [expr {$n - 1}] does not exceed code 0: a falling or flat ramp)"
    }
    set inl {}; set dnl {}
    set max_inl 0.0; set max_inl_code 0
    set max_dnl 0.0; set max_dnl_code 1
    for {set k 0} {$k < $n} {incr k} {
        set e [expr {([lindex $I $k] - $i0) / $lsb - $k}]
        lappend inl $e
        if {abs($e) > $max_inl} { set max_inl [expr {abs($e)}]; set max_inl_code $k }
        if {$k == 0} { continue }
        set d [expr {([lindex $I $k] - [lindex $I [expr {$k - 1}]]) / $lsb - 1}]
        lappend dnl $d
        if {abs($d) > $max_dnl} { set max_dnl [expr {abs($d)}]; set max_dnl_code $k }
    }
    return [dict create lsb $lsb inl $inl dnl $dnl max_inl $max_inl max_inl_code $max_inl_code \
        max_dnl $max_dnl max_dnl_code $max_dnl_code]
}

# one current a line, '#' starts a comment; extract checks the values
proc linearity::read_file {path} {
    set f [open $path]
    set text [read $f]
    close $f
    set out {}
    set i 0
    foreach line [split $text \n] {
        incr i
        set hash [string first # $line]
        if {$hash >= 0} { set line [string range $line 0 [expr {$hash - 1}]] }
        set line [string trim $line]
        if {$line eq ""} { continue }
        if {[llength [regexp -all -inline {\S+} $line]] != 1} {
            error "linearity: $path:$i holds '$line', not one value"
        }
        lappend out $line
    }
    return $out
}
