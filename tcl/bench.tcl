# bench.tcl: what the moolat benches share. Each bench (benches/*.tcl) is a sign-off command bench:
# signoff runs it once a corner or sample from the project's root, with SIGNOFF_HEADER (models,
# corner, seed), SIGNOFF_NETLIST (the leaf blocks as signoff holds them: schematic now, extracted once
# drawn) and SIGNOFF_DIR (this run's folder) set. A bench writes plain ngspice decks into SIGNOFF_DIR,
# runs them, and prints its figures as "name = number" lines on stdout; ngspice's own output goes to
# log files, never to stdout. Anything that goes wrong is an error, and the bench exits non-zero.
#
# The gradient (architecture, "The array"; design review R2): every bench that holds the array gives
# each unit source M1 the kit's delvto (corner and mismatch draw, read once) plus
#   dVt = 0.1 (x cos 30 + y sin 30) + 0.02 (x^2 + y^2) + 0.01 x y   [mV], x = c - 7.5, y = r - 7.5,
# written by alter, read back, and checked: exactly 256 devices, one per (r, c), or the bench fails.

namespace eval bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable n 16
    # DUT instance path of the unit sources (moolat instance xdut, array instance xarr).
    variable m1path {@m.xdut.xarr.xu_%s.xm1.msky130_fd_pr__nfet_01v8[delvto]}
}
source [file join $bench::root tcl placement.tcl]
source [file join $bench::root tcl linearity.tcl]

# A SIGNOFF_* setting; missing or empty is an error (the bench cannot run outside signoff).
proc bench::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "bench: $name is not set: run benches through signoff (signoff sim signoff/moolat.toml BENCH)"
    }
    return $::env($name)
}

proc bench::vdd {} { return [expr {double([bench::env SIGNOFF_VDD])}] }

# Solver settings (design review R3). The output current is judged to 0.01 LSB: 4e-5 of full
# scale, where the default reltol of 1e-3 would be 0.26 LSB. MOOLAT_TOL_SCALE (default 1) divides
# reltol, abstol, vntol and chgtol, for the recorded rerun at a tenth of them.
# gmin is 1e-15 S, not the default 1e-12: on this circuit the code sweeps took fewer iterations a
# point with it (at tt a tenth at low range, 693 against 73, with no gmin stepping; notes/failures.md),
# and a smaller gmin only takes less current from the nodes it shunts. itl1 and itl2 let a hard point
# iterate before ngspice turns to gmin stepping.
proc bench::options {kind} {
    set s 1.0
    if {[info exists ::env(MOOLAT_TOL_SCALE)]} { set s [expr {double($::env(MOOLAT_TOL_SCALE))}] }
    if {$kind eq "dc"} {
        set reltol 1e-6; set abstol 1e-15; set vntol 1e-9
    } else {
        set reltol 1e-5; set abstol 1e-14; set vntol 1e-8
    }
    return [format ".options reltol=%g abstol=%g vntol=%g chgtol=%g gmin=1e-15 itl1=300 itl2=300" \
        [expr {$reltol/$s}] [expr {$abstol/$s}] [expr {$vntol/$s}] [expr {1e-16/$s}]]
}

# The head of every deck: title, models and corner, the cells as signoff holds them, then the top
# level (its own includes of the leaf blocks are ignored by ngspice as redefinitions).
proc bench::head {title kind {first ""}} {
    variable root
    return [join [list "* $title" \
        ".include [bench::env SIGNOFF_HEADER]" \
        $first \
        ".include [bench::env SIGNOFF_NETLIST]" \
        ".include $root/spice/moolat.spice" \
        [bench::options $kind]] \n]
}

# Supplies, reference and the DUT. DUMP and IREF have their own sources, so I(VDD) is the
# quiescent current alone (review R8). IREF: 1 uA sunk into the DAC from a source at VDD.
proc bench::dut {} {
    set v [bench::vdd]
    return [join [list \
        "vdd vdd 0 $v" \
        "vdump dump 0 $v" \
        "vrefs vrefs 0 $v" \
        "iref vrefs iref 1u" \
        "xdut vdd 0 dump out iref range le d7 d6 d5 d4 d3 d2 d1 d0 moolat"] \n]
}

# The TIA's virtual-ground input as the load: 0.6 V behind 2 kOhm, with 2 pF at OUT.
# The DAC's current is the load source's: it leaves vload's + node, so vload#branch is its negative.
proc bench::tia_load {} {
    return "rload out tia 2k\ncload out 0 2p\nvload tia 0 0.6"
}

# The code on D7..D0 from one source (review R12): v(code) is an integer, each bit v = VDD or 0.
proc bench::code_decoder {} {
    set v [bench::vdd]
    set lines {}
    for {set b 0} {$b < 8} {incr b} {
        set p [expr {1 << $b}]
        lappend lines [format "bd%d d%d 0 v = %s * (floor(v(code)/%d + 1e-3) - 2*floor(v(code)/%d + 1e-3))" \
            $b $b $v $p [expr {2*$p}]]
    }
    return [join $lines \n]
}

# The code sweeps (inl, inl_mc) drive the switch lines from a stand-in for the decoder: B sources
# with the decoder's logic (thermometer of D7..D4 onto sw0..sw14, D0..D3 onto sw15..sw18, RANGE onto
# rng; sw_n, rng_n their complements), at the rails of VDD. With the transistor decoder in the same
# deck, ngspice's Newton swung the switch lines through every level while the latches flipped, took
# hundreds of iterations a code and fell back to a transient operating point; the decoder alone took
# minutes a range at ss, in DC or in a transient (notes/failures.md). The transistor decoder runs in
# the step, ratio, compliance and iq benches of the whole DAC, and its logic, RTL and gate netlist,
# against a reference over every input in the decoder bench. The stand-in goes ahead of signoff's
# netlist in the deck, so ngspice takes it for the decoder's instance.
variable bench::decoder_pins {}
for {set k 0} {$k < 19} {incr k} { lappend bench::decoder_pins sw$k }
for {set k 0} {$k < 19} {incr k} { lappend bench::decoder_pins sw_n$k }
lappend bench::decoder_pins rng rng_n

proc bench::decoder_stand_in {} {
    variable decoder_pins
    set hi {(v(%s) > 0.5*v(VDD))}
    set msb [join [lmap b {4 5 6 7} {format "%d*[format $hi d$b]" [expr {1 << ($b - 4)}]}] " + "]
    set lines [list "* Stand-in for the decoder in the code sweeps: its logic, at the rails (tcl/bench.tcl)" \
        ".subckt dac_decoder d7 d6 d5 d4 d3 d2 d1 d0 range_i le $decoder_pins VDD VSS" \
        "bmsb msb VSS v = $msb"]
    for {set k 0} {$k < 15} {incr k} {
        lappend lines "bsw$k sw$k VSS v = v(msb) > [expr {$k + 0.5}] ? v(VDD) : 0" \
            "bsw_n$k sw_n$k VSS v = v(msb) > [expr {$k + 0.5}] ? 0 : v(VDD)"
    }
    for {set b 0} {$b < 4} {incr b} {
        set k [expr {15 + $b}]
        lappend lines "bsw$k sw$k VSS v = [format $hi d$b] ? v(VDD) : 0" \
            "bsw_n$k sw_n$k VSS v = [format $hi d$b] ? 0 : v(VDD)"
    }
    lappend lines "brng rng VSS v = [format $hi range_i] ? v(VDD) : 0" \
        "brng_n rng_n VSS v = [format $hi range_i] ? 0 : v(VDD)" ".ends dac_decoder"
    return [join $lines \n]
}

# Units of the array as signoff's netlist holds them: the instances xu_RR_CC of dac_array.
# Exactly 256, one per (r, c), or an error.
proc bench::units {} {
    variable n
    set f [open [bench::env SIGNOFF_NETLIST]]
    set text [read $f]
    close $f
    set inside 0
    set found [dict create]
    foreach line [split $text \n] {
        set l [string tolower [string trim $line]]
        if {[regexp {^\.subckt\s+(\S+)} $l -> name]} { set inside [expr {$name eq "dac_array"}]; continue }
        if {[string match .ends* $l]} { set inside 0; continue }
        if {$inside && [regexp {^xu_(\d\d)_(\d\d)\s} $l -> rr cc]} {
            set r [placement::index $rr]
            set c [placement::index $cc]
            if {$r >= $n || $c >= $n} { error "bench: unit xu_${rr}_${cc} lies outside the ${n}x${n} array" }
            if {[dict exists $found "$r $c"]} { error "bench: unit xu_${rr}_${cc} appears twice in dac_array" }
            dict set found "$r $c" [format %02d_%02d $r $c]
        }
    }
    if {[dict size $found] != $n*$n} {
        error "bench: dac_array holds [dict size $found] units xu_RR_CC, not [expr {$n*$n}]"
    }
    return $found
}

# dVt in volts for every unit: "latin" puts on each unit the gradient of its own site; "sequential"
# the gradient of the site that unit would have in the sequential placement (same net, same order).
proc bench::shifts {layout} {
    variable n
    set out [dict create]
    dict for {rc name} [bench::units] {
        lassign $rc r c
        switch -- $layout {
            latin      { set site [list $r $c] }
            sequential { set site [placement::sequential_site $r $c $n] }
            default    { error "bench: unknown layout $layout" }
        }
        dict set out $name [expr {1e-3 * [placement::dvt_mv {*}$site $n]}]
    }
    return $out
}

# Control lines: read the kit's delvto of every unit once (into vectors b_RR_CC).
proc bench::read_base {} {
    variable m1path
    set lines {}
    foreach name [dict values [bench::units]] {
        lappend lines "let b_$name = [format $m1path $name]"
    }
    return [join $lines \n]
}

# Control lines: write base + dVt into every unit and echo each value read back, tagged.
proc bench::write_shifts {shifts tag} {
    variable m1path
    set lines {}
    dict for {name dv} $shifts {
        set p [format $m1path $name]
        lappend lines "alter $p = b_$name + [format %.9e $dv]"
        lappend lines "let rb = $p - b_$name"
        lappend lines "echo readback $tag $name \$&rb"
    }
    return [join $lines \n]
}

# Check the read-back of one tag against the shifts: every unit once, each within 1e-5 of its
# value or 1 nV (echo prints six digits).
proc bench::check_readback {log shifts tag} {
    set seen [dict create]
    foreach line [split [bench::slurp $log] \n] {
        if {[regexp "^readback $tag (\\d\\d_\\d\\d) (\\S+)" $line -> name v]} {
            if {[dict exists $seen $name]} { error "bench: unit $name read back twice ($tag)" }
            if {![string is double -strict $v]} { error "bench: read-back of $name is '$v' ($tag)" }
            dict set seen $name $v
        }
    }
    if {[dict size $seen] != [dict size $shifts]} {
        error "bench: [dict size $seen] of [dict size $shifts] units read back their gradient ($tag)"
    }
    dict for {name dv} $shifts {
        if {abs([dict get $seen $name] - $dv) > max(1e-9, 1e-5 * abs($dv))} {
            error "bench: unit $name holds [dict get $seen $name] V of gradient, not $dv ($tag)"
        }
    }
    return [dict size $seen]
}

proc bench::slurp {path} {
    set f [open $path]
    set t [read $f]
    close $f
    return $t
}

proc bench::write {path text} {
    set f [open $path w]
    puts $f $text
    close $f
}

# Run one deck in ngspice, its output to a log. An exit code, an error line, a failed sweep or a
# transient fallback of an operating point (review R4) fails the bench.
proc bench::ngspice {deck} {
    set log [file rootname $deck].log
    set err [file rootname $deck].err
    if {[catch {exec ngspice -b $deck > $log 2> $err} msg]} {
        error "bench: ngspice failed on $deck (see $log and $err): $msg"
    }
    set i 0
    foreach line [concat [split [bench::slurp $log] \n] [split [bench::slurp $err] \n]] {
        incr i
        if {[string match "*Transient op started*" $line]} {
            error "bench: ngspice output of $deck, line $i: an operating point fell back to a transient one"
        }
        if {[regexp {(?i)\m(error|aborted|singular matrix|timestep too small|no convergence)\M} $line]} {
            error "bench: ngspice output of $deck, line $i: $line"
        }
    }
    return $log
}

# Read a wrdata file written with wr_singlescale and wr_vecnames: a dict of column name -> list.
proc bench::read_data {path} {
    set lines [split [string trim [bench::slurp $path]] \n]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set cols [dict create]
    foreach nm $names { dict set cols $nm {} }
    foreach line [lrange $lines 1 end] {
        set vals [regexp -all -inline {\S+} $line]
        if {[llength $vals] != [llength $names]} { error "bench: $path: a row of [llength $vals] values under [llength $names] names" }
        foreach nm $names v $vals {
            if {![string is double -strict $v]} { error "bench: $path: '$v' is no number" }
            dict lappend cols $nm $v
        }
    }
    return $cols
}

# Values echoed by a deck as "figure NAME VALUE": one each, in the order asked, or an error.
proc bench::echoed {log args} {
    set got [dict create]
    foreach line [split [bench::slurp $log] \n] {
        if {[regexp {^figure (\S+) (\S+)} $line -> name v]} {
            if {[dict exists $got $name]} { error "bench: $log: $name echoed twice" }
            if {![string is double -strict $v]} { error "bench: $log: $name is '$v'" }
            dict set got $name $v
        }
    }
    set out {}
    foreach name $args {
        if {![dict exists $got $name]} { error "bench: $log: no value for $name" }
        lappend out [dict get $got $name]
    }
    return $out
}

# The current the DAC sinks, from a list of vload#branch values.
proc bench::sunk {branch} {
    return [lmap v $branch {expr {-$v}}]
}

# A figure as signoff reads it.
proc bench::figure {name value {fmt %.6g}} {
    puts "$name = [format $fmt $value]"
}

# Run a bench body; any error is printed on stderr and the bench exits 1.
proc bench::main {body} {
    if {[catch {uplevel #0 $body} msg opts]} {
        puts stderr "[file tail $::argv0]: $msg"
        if {[info exists ::env(MOOLAT_DEBUG)]} { puts stderr [dict get $opts -errorinfo] }
        exit 1
    }
    exit 0
}
