namespace eval bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable n 16
    variable units_found {}
    variable array xdut.xarr
}
source [file join $bench::root tcl placement.tcl]
source [file join $bench::root tcl linearity.tcl]

proc bench::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "bench: $name is not set: run benches through signoff (signoff sim signoff/moolat.toml BENCH)"
    }
    return $::env($name)
}

proc bench::vdd {} { return [expr {double([bench::env SIGNOFF_VDD])}] }

# the output is judged to 0.01 LSB, 4e-5 of full scale, where the default reltol would be 0.26 LSB
# (design review R3). MOOLAT_TOL_SCALE divides every tolerance, for the rerun at a tenth.
# gmin 1e-15 S: at the default 1e-12 S the code sweeps fell into gmin stepping (notes/failures.md).
# KLU: ngspice's default solver took twice as long on the whole DAC's code sweep at ss.
proc bench::options {kind} {
    set s 1.0
    if {[info exists ::env(MOOLAT_TOL_SCALE)]} { set s [expr {double($::env(MOOLAT_TOL_SCALE))}] }
    if {$kind eq "dc"} {
        set reltol 1e-6; set abstol 1e-15; set vntol 1e-9
    } else {
        set reltol 1e-5; set abstol 1e-14; set vntol 1e-8
    }
    return [format ".options reltol=%g abstol=%g vntol=%g chgtol=%g gmin=1e-15 itl1=300 itl2=300 klu" \
        [expr {$reltol/$s}] [expr {$abstol/$s}] [expr {$vntol/$s}] [expr {1e-16/$s}]]
}

# ngspice keeps the first definition of a subcircuit, so a stand-in given here replaces the
# netlist's, and the top level's own includes of the leaf blocks are ignored.
proc bench::head {title kind {first ""}} {
    variable root
    return [join [list "* $title" \
        ".include [bench::env SIGNOFF_HEADER]" \
        $first \
        ".include [bench::env SIGNOFF_NETLIST]" \
        ".include $root/spice/moolat.spice" \
        [bench::options $kind]] \n]
}

# the outside reference: 1 uA once its supply passes 1.2 V, falling to 0 as the pin comes within
# about 0.2-0.5 V of that supply, as a PMOS output would, and the pin's 1 pF; an ideal source would
# drive the pin to any voltage whenever it opens (the holds of power-down, a cold start). The fall
# is a diode from the pin to half the supply, under 0.1 pA at the pin's 0.5-0.9 V awake: a source
# shaped by min and max of the pin's own voltage tripled the code sweeps' Newton iterations at ss.
proc bench::reference {supply} {
    return [join [list "vrefs vrefs 0 $supply" "bsource vrefs iref i = 1u * min(1, v(vrefs) / 1.2)" \
        "eclamp clamp 0 vrefs 0 0.5" "dclamp iref clamp reference_clamp" \
        ".model reference_clamp d is=1e-15" "cref iref 0 1p"] \n]
}

# DUMP and IREF on sources of their own, so that I(VDD) is the quiescent current alone (R8); PD low
# through a driver, as every logic input
proc bench::dut {{pd ""}} {
    set v [bench::vdd]
    if {$pd eq ""} { set pd [bench::driven pd 0] }
    return [join [list \
        "vdd vdd 0 $v" \
        "vdump dump 0 $v" \
        [bench::reference $v] \
        "xdut vdd 0 dump out iref range le pd d7 d6 d5 d4 d3 d2 d1 d0 moolat" $pd] \n]
}

# the TIA input; the DAC's current leaves vload's + node, so vload#branch is its negative
proc bench::tia_load {} {
    return "rload out tia 2k\ncload out 0 2p\nvload tia 0 0.6"
}

# every logic input through a driver: a source behind 1 kOhm
proc bench::driven {pin source} {
    return "v$pin ${pin}_drive 0 $source\nr$pin ${pin}_drive $pin 1k"
}

proc bench::code_decoder {} {
    set v [bench::vdd]
    set lines {}
    for {set b 0} {$b < 8} {incr b} {
        set p [expr {1 << $b}]
        lappend lines [format "bd%d d%d_drive 0 v = %s * (floor(v(code)/%d + 1e-3) - 2*floor(v(code)/%d + 1e-3))" \
            $b $b $v $p [expr {2*$p}]] "rd$b d${b}_drive d$b 1k"
    }
    return [join $lines \n]
}

# D7..D0 and LE through drivers for a series of updates: the first code, then pairs of the time
# in ns at which LE rises and the code it lets through. D moves 100 ns and LE falls 150 ns before.
proc bench::updates {code args} {
    set vdd [bench::vdd]
    set le [list 0 $vdd]
    set bits [lmap b {0 1 2 3 4 5 6 7} {list 0 [expr {($code >> $b) & 1 ? $vdd : 0}]}]
    foreach {t next} $args {
        lappend le [expr {$t - 150}]n $vdd [expr {$t - 149}]n 0 ${t}n 0 [expr {$t + 1}]n $vdd
        for {set b 0} {$b < 8} {incr b} {
            set a [expr {($code >> $b) & 1 ? $vdd : 0}]
            set z [expr {($next >> $b) & 1 ? $vdd : 0}]
            lset bits $b [concat [lindex $bits $b] [expr {$t - 100}]n $a [expr {$t - 99}]n $z]
        }
        set code $next
    }
    set lines [lmap b {0 1 2 3 4 5 6 7} {bench::driven d$b "pwl([lindex $bits $b])"}]
    lappend lines [bench::driven le "pwl($le)"]
    return [join $lines \n]
}

proc bench::code_sources {code} {
    set lines {}
    for {set b 0} {$b < 8} {incr b} {
        lappend lines [bench::driven d$b [expr {($code >> $b) & 1 ? [bench::vdd] : 0}]]
    }
    return [join $lines \n]
}

# the code sweeps drive the switch lines from this stand-in with the decoder's logic at the rails.
# with the transistor decoder, Newton starts each code from the last with the latches on the wrong
# side (600 iterations a code and a transient fallback were met, R14), and the decoder nearly
# doubles the devices. inl checks the stand-in against the transistor decoder (decoder_delta_lsb).
variable bench::decoder_pins {}
for {set k 0} {$k < 19} {incr k} { lappend bench::decoder_pins sw$k }
for {set k 0} {$k < 19} {incr k} { lappend bench::decoder_pins sw_n$k }
lappend bench::decoder_pins rng rng_n

proc bench::decoder_stand_in {} {
    variable decoder_pins
    set hi {(v(%s) > 0.5*v(VDD))}
    set msb [join [lmap b {4 5 6 7} {format "%d*[format $hi d$b]" [expr {1 << ($b - 4)}]}] " + "]
    set lines [list ".subckt dac_decoder D7 D6 D5 D4 D3 D2 D1 D0 RANGE_I LE PD [string toupper $decoder_pins] VDD VSS" \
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

# the dump-gate drivers' logic at their rails (VSS and VDG), beside the decoder's stand-in: with the
# transistor inverters flipping at every code the sweep took twice the Newton iterations and fell
# into gmin stepping. decoder_delta_lsb compares both stand-ins with the transistors.
proc bench::dumpdrive_stand_in {} {
    set sw [lmap k [lsearch -all -inline -regexp $bench::decoder_pins {^sw\d}] {string toupper $k}]
    set dg [lmap k $sw {string map {SW DG} $k}]
    set lines [list ".subckt dac_dumpdrive $sw $dg VDG VSS"]
    foreach s $sw d $dg { lappend lines "b[string tolower $d] $d VSS v = v($s) > 0.5*v(VDG) ? 0 : v(VDG)" }
    lappend lines ".ends dac_dumpdrive"
    return [join $lines \n]
}

proc bench::logic_stand_in {} {
    return "[bench::decoder_stand_in]\n[bench::dumpdrive_stand_in]"
}

# the lines of one subcircuit, continuations joined, in lower case
proc bench::subckt_lines {text name} {
    set inside 0
    set out {}
    foreach line [split [regsub -all {\n\+} $text " "] \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt"} { set inside [expr {[lindex $words 1] eq $name}]; continue }
        if {[string match .ends* [lindex $words 0]]} { set inside 0; continue }
        if {$inside && [llength $words]} { lappend out $words }
    }
    return $out
}

# gmin at ngspice's default in every deck with the transistor decoder. The extracted decoder has
# junction areas, which the kit's cell netlists lack, and at 1e-15 S (1e-14 too) its operating
# point fell back to a transient one; at 1e-12 S it took 39 iterations.
# no nodeset: ngspice clears each nodeset's row by walking every node, at each Newton load while the
# nodesets hold; the 662 of a whole-DAC deck made a load 0.6 s against 7 ms without them.
proc bench::decoder_gmin {} {
    return ".options gmin=1e-12"
}

# each unit source M1 and cascode M2 of dac_array, as the netlist holds them: instances xu_RR_CC
# in the schematic; in the extracted array, flat devices whose diffusion is on the labelled net
# xu_RR_CC_n (Magic keeps no drain and source order), gate on VBN (M1) or VBC (M2).
# returns {r c} -> {tag RR_CC m1 PATH m2 PATH n NODE}, paths below the array instance;
# exactly one of each a site, n x n sites, or an error (R2, R13).
proc bench::find_units {text n} {
    set lines [bench::subckt_lines $text dac_array]
    if {![llength $lines]} { error "bench: no dac_array in the netlist" }
    set found [dict create]
    foreach w $lines {
        set name [lindex $w 0]
        if {[regexp {^xu_(\d+)_(\d+)$} $name -> rr cc]} {
            bench::add_unit found $n $rr $cc m1 $name.xm1
            bench::add_unit found $n $rr $cc m2 $name.xm2
            dict set found [list [placement::index $rr] [placement::index $cc]] n $name.n
            continue
        }
        if {![string match x* $name] || [llength $w] < 6 || [lindex $w 5] ne "sky130_fd_pr__nfet_01v8"} continue
        lassign $w - d g s
        if {[catch {dict get {vbn m1 vbc m2} $g} role]} continue
        foreach net [list $d $s] {
            if {[regexp {^xu_(\d+)_(\d+)_n$} $net -> rr cc]} {
                bench::add_unit found $n $rr $cc $role $name
                dict set found [list [placement::index $rr] [placement::index $cc]] n $net
            }
        }
    }
    set count [llength [lmap {k v} $found {if {![dict exists $v m1] || ![dict exists $v m2]} continue; set k}]]
    if {$count != $n * $n || [dict size $found] != $n * $n} {
        error "bench: dac_array holds [dict size $found] unit sites with $count complete units, not [expr {$n * $n}]"
    }
    return $found
}

proc bench::add_unit {var n rr cc role path} {
    upvar 1 $var found
    set r [placement::index $rr]
    set c [placement::index $cc]
    if {$r >= $n || $c >= $n} { error "bench: unit $rr $cc lies outside the ${n}x${n} array" }
    if {[dict exists $found [list $r $c] $role]} {
        error "bench: unit [format %02d_%02d $r $c] has two devices as its [string toupper $role]"
    }
    dict set found [list $r $c] tag [format %02d_%02d $r $c]
    dict set found [list $r $c] $role $path
}

# a SPICE value in plain or engineering form (4.5e-15, 4.5f)
proc bench::value {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([fpnum]?)$} [string tolower $text] -> number suffix]} {
        error "bench: '$text' is no SPICE value"
    }
    return [expr {$number * ($suffix eq "" ? 1.0 : [dict get $scale $suffix])}]
}

# capacitance from net to the nets given, summed over the capacitors of one subcircuit
proc bench::coupling {text cell net nets} {
    set lines [bench::subckt_lines $text $cell]
    set found 0
    set sum 0.0
    foreach w $lines {
        if {![string match c* [lindex $w 0]]} continue
        incr found
        lassign $w - a b value
        if {($a eq $net && $b in $nets) || ($b eq $net && $a in $nets)} {
            set sum [expr {$sum + [bench::value $value]}]
        }
    }
    if {!$found} { error "bench: $cell holds no capacitor: not an extracted netlist" }
    return $sum
}

proc bench::units {} {
    variable units_found
    variable n
    if {![dict size $units_found]} {
        set units_found [bench::find_units [bench::slurp [bench::env SIGNOFF_NETLIST]] $n]
    }
    return $units_found
}

# kit device inside its wrapper, below the array's instance
proc bench::device {path param} {
    variable array
    return "@m.$array.$path.msky130_fd_pr__nfet_01v8\[$param\]"
}

# dVt in volts for every unit: the gradient of its own site (latin), or of the site it would
# have in the sequential placement (same net, same order)
proc bench::shifts {layout} {
    variable n
    set out [dict create]
    dict for {rc unit} [bench::units] {
        lassign $rc r c
        switch -- $layout {
            latin      { set site [list $r $c] }
            sequential { set site [placement::sequential_site $r $c $n] }
            default    { error "bench: unknown layout $layout" }
        }
        dict set out [dict get $unit tag] [expr {1e-3 * [placement::dvt_mv {*}$site $n]}]
    }
    return $out
}

proc bench::m1_paths {} {
    set out [dict create]
    dict for {rc unit} [bench::units] {
        dict set out [dict get $unit tag] [bench::device [dict get $unit m1] delvto]
    }
    return $out
}

# the kit's delvto (corner and mismatch draw) read once into b_RR_CC
proc bench::read_base {} {
    set lines {}
    dict for {tag path} [bench::m1_paths] { lappend lines "let b_$tag = $path" }
    return [join $lines \n]
}

# base + dVt written into every unit, and each read back, tagged
proc bench::write_shifts {shifts tag} {
    set paths [bench::m1_paths]
    set lines {}
    dict for {name dv} $shifts {
        set p [dict get $paths $name]
        lappend lines "alter $p = b_$name + [format %.9e $dv]" \
            "let rb = $p - b_$name" "echo readback $tag $name \$&rb"
    }
    return [join $lines \n]
}

proc bench::gradient {} {
    return [list [bench::read_base] [bench::write_shifts [bench::shifts latin] latin]]
}

# echo prints six digits: each value within 1e-5 of its own, or 1 nV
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

# signoff's start-up file with Spectre compatibility in place of HSPICE's, for the sweeps. Under
# ngbehavior=hsa ngspice solves every point of a DC sweep from a cold start and reorders the matrix,
# where it otherwise starts each point from the last: a sweep took four times as long. With no
# compatibility mode it keeps every binning model of the kit in each device: 40 s to expand the
# whole DAC against 2 s, and each device's mismatch drawn in another order, another sample of the
# same seed. Spectre compatibility keeps only the bins in use, as hsa does, and starts each point
# from the last; a mismatch sample's sweep equals hsa's within 5e-7 LSB (notes/failures.md).
proc bench::sweep_init {} {
    set dir [file join [bench::env SIGNOFF_DIR] sweep_init]
    file mkdir $dir
    set lines [split [bench::slurp [file join [bench::env SPICE_USERINIT_DIR] .spiceinit]] \n]
    if {![llength [lsearch -all -regexp $lines {^set ngbehavior=}]]} {
        error "bench: signoff's start-up file sets no ngbehavior: the sweeps' copy is not needed"
    }
    set lines [lmap line $lines {regsub {^set ngbehavior=.*} $line "set ngbehavior=spe"}]
    bench::write [file join $dir .spiceinit] [join $lines \n]
    return $dir
}

# an exit code, an error line, a failed sweep or a transient fallback of an operating point (R4)
# fails the bench; init is a folder of another start-up file
proc bench::ngspice {deck {init ""}} {
    set log [file rootname $deck].log
    set err [file rootname $deck].err
    set command [list ngspice -b $deck]
    if {$init ne ""} { set command [list env SPICE_USERINIT_DIR=$init {*}$command] }
    if {[catch {exec {*}$command > $log 2> $err} msg]} {
        error "bench: ngspice failed on $deck (see $log and $err): $msg"
    }
    set i 0
    foreach line [concat [split [bench::slurp $log] \n] [split [bench::slurp $err] \n]] {
        incr i
        if {[string match "*Transient op started*" $line]} {
            error "bench: ngspice output of $deck, line $i: an operating point fell back to a transient one"
        }
        if {[string match "*on non-existent node*" $line]} {
            error "bench: ngspice output of $deck, line $i: [string range $line 0 80]"
        }
        if {[regexp {(?i)\m(error|aborted|singular matrix|timestep too small|no convergence)\M} $line]} {
            error "bench: ngspice output of $deck, line $i: $line"
        }
    }
    if {$init ne "" && ![regexp -line {^Note: Compatibility modes selected: spe\s*$} [bench::slurp $log]]} {
        error "bench: $deck ran in another compatibility mode than spe (see $log)"
    }
    return $log
}

# Newton iterations so far, one value for each `rusage totiter` of the deck
proc bench::iterations {log} {
    set out {}
    foreach line [split [bench::slurp $log] \n] {
        if {[regexp {^Total iterations = (\d+)\s*$} $line -> k]} { lappend out $k }
    }
    return $out
}

# a wrdata file written with wr_singlescale and wr_vecnames: column name -> list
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

# values a deck echoed as "figure NAME VALUE": one each, in the order asked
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

# time from start until the current last enters final +- band before stop, with the crossing
# interpolated between samples; the whole window when it never does
# a vector from ngspice's print, to the start-up file's numdgt digits; echo gives six
proc bench::printed {log name} {
    set found [regexp -all -inline -line "^[string map {. \\.} $name] = (\\S+)\$" [bench::slurp $log]]
    if {[llength $found] != 2} { error "bench: $log: [expr {[llength $found] / 2}] values printed for $name, not 1" }
    set v [lindex $found 1]
    if {![string is double -strict $v]} { error "bench: $log: $name is '$v'" }
    return $v
}

proc bench::settle {time current start stop final band} {
    set last ""
    set k 0
    foreach t $time i $current {
        if {$t >= $stop} break
        if {$t >= $start && abs($i - $final) > $band} { set last $k }
        incr k
    }
    if {$last eq ""} { return 0.0 }
    lassign [lrange $time $last $last+1] ta tb
    lassign [lrange $current $last $last+1] ia ib
    if {$last + 1 >= $k} { return [expr {$ta - $start}] }
    set edge [expr {$final + ($ia > $final ? $band : -$band)}]
    return [expr {$ta + ($edge - $ia) / ($ib - $ia) * ($tb - $ta) - $start}]
}

# the current outside the span of two levels, from start to stop: its charge in C (trapezoids) and
# its peak in A, both as magnitudes
proc bench::beyond {time current start stop a b} {
    set lo [expr {min($a, $b)}]
    set hi [expr {max($a, $b)}]
    set charge 0.0
    set peak 0.0
    set tp ""
    foreach t $time i $current {
        if {$t < $start} continue
        if {$t > $stop} break
        set e [expr {max($i - $hi, $lo - $i, 0.0)}]
        if {$tp ne ""} { set charge [expr {$charge + 0.5 * ($e + $ep) * ($t - $tp)}] }
        set peak [expr {max($peak, $e)}]
        set tp $t
        set ep $e
    }
    return [list $charge $peak]
}

proc bench::sunk {branch} {
    return [lmap v $branch {expr {-$v}}]
}

# a deck of the whole DAC at a code, the gradient applied and read back; a sweep takes the
# stand-in (with the transistor decoder the low range fell into gmin stepping at every point) and
# the sweeps' start-up file as init
proc bench::decoder_deck {name kind code range lines control {decoder transistor} {init ""}} {
    set dir [bench::env SIGNOFF_DIR]
    set vdd [bench::vdd]
    set deck "$dir/$name.sp"
    if {$decoder eq "stand-in"} {
        set head [bench::head "$name: code $code, range $range, the logic's stand-in" $kind [bench::logic_stand_in]]
    } else {
        set head [bench::head "$name: code $code, range $range, transistor decoder" $kind]
    }
    bench::write $deck [join [list $head [bench::dut] [bench::code_sources $code] \
        [bench::driven range [expr {$range ? $vdd : 0}]] [bench::driven le $vdd] [bench::decoder_gmin] {*}$lines \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" {*}[bench::gradient] \
        {*}$control ".endc" ".end"] \n]
    set log [bench::ngspice $deck $init]
    bench::check_readback $log [bench::shifts latin] latin
    return $log
}

# a deck of the whole DAC for the code sweeps: the decoder's stand-in, the codes from vcode, RANGE
# at level to start with
proc bench::code_sweep {name title level control} {
    set deck "[bench::env SIGNOFF_DIR]/$name.sp"
    bench::write $deck [join [list [bench::head $title dc [bench::logic_stand_in]] \
        [bench::dut] [bench::tia_load] [bench::code_decoder] \
        "vcode code 0 0" [bench::driven range $level] [bench::driven le [bench::vdd]] \
        ".control" {*}$control ".endc" ".end"] \n]
    return [bench::ngspice $deck [bench::sweep_init]]
}

# the settled point at a code, each range, with the decoder's stand-in (at a tenth of the tolerances
# the transistor decoder's operating point fell back to a transient one): figures i_RANGE, vbn_RANGE
# and vbc_RANGE
proc bench::settled {name code} {
    set ctl {}
    foreach range {high low} level [list [bench::vdd] 0] {
        lappend ctl "alter vrange dc = $level" "op" "let i = -vload#branch" "let a = v(xdut.vbn)" \
            "let c = v(xdut.vbc)" "echo figure i_$range \$&i" "echo figure vbn_$range \$&a" \
            "echo figure vbc_$range \$&c"
    }
    return [bench::decoder_deck $name dc $code 1 [list [bench::tia_load]] $ctl stand-in]
}

# a transient of the whole DAC into the TIA load through LE updates (bench::updates: the first code,
# then time in ns and code pairs), each range from its own operating point; the saved nodes' columns
# (time, vload#branch and nodes), the gradient read back
proc bench::update_run {name title range updates stop tmax nodes} {
    set dir [bench::env SIGNOFF_DIR]
    set level [expr {$range eq "high" ? 1 : 0}]
    set deck "$dir/$name.sp"
    bench::write $deck [join [list [bench::head "$title, $range range" tran] \
        [bench::dut] [bench::tia_load] [bench::updates {*}$updates] [bench::driven range [expr {$level * [bench::vdd]}]] \
        [bench::decoder_gmin] \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" {*}[bench::gradient] \
        "save vload#branch $nodes" "tran 1n $stop 0 $tmax" "wrdata $dir/$name.data vload#branch $nodes" \
        ".endc" ".end"] \n]
    bench::check_readback [bench::ngspice $deck] [bench::shifts latin] latin
    set cols [bench::read_data $dir/$name.data]
    if {[lindex [dict get $cols time] end] < 0.99 * $stop} { error "bench: the transient of $name stopped early" }
    return $cols
}

# PD's pwl points: low, up 1 ns after entry and, with a release, down 1 ns after it
proc bench::pd_wave {entry {release ""}} {
    set v [bench::vdd]
    set points [list 0 0 $entry 0 [expr {$entry + 1e-9}] $v]
    if {$release ne ""} { lappend points $release $v [expr {$release + 1e-9}] 0 }
    return [join [lmap p $points {format %.12g $p}]]
}

# a transient of the whole DAC at a code into the TIA load, LE high, PD through a driver from the
# pwl points given (time in s, level in V), from an awake operating point; the saved nodes' columns.
# range is high, low or the pwl points of RANGE.
proc bench::pd_run {name title range code pd stop tmax nodes {lines {}}} {
    set dir [bench::env SIGNOFF_DIR]
    set vdd [bench::vdd]
    set deck "$dir/$name.sp"
    switch -- $range {
        high { set level $vdd }
        low { set level 0 }
        default { set level "pwl($range)"; set range "changed" }
    }
    bench::write $deck [join [list [bench::head "$title, code $code, $range range" tran] \
        [bench::dut [bench::driven pd "pwl($pd)"]] [bench::tia_load] [bench::code_sources $code] \
        [bench::driven range $level] [bench::driven le $vdd] \
        [bench::decoder_gmin] {*}$lines \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" {*}[bench::gradient] \
        "save vload#branch $nodes" "tran 2n $stop 0 $tmax" "wrdata $dir/$name.data vload#branch $nodes" \
        "rusage totiter tranpoints" ".endc" ".end"] \n]
    bench::check_readback [bench::ngspice $deck] [bench::shifts latin] latin
    set cols [bench::read_data $dir/$name.data]
    if {[lindex [dict get $cols time] end] < 0.99 * $stop} { error "bench: the transient of $name stopped early" }
    return $cols
}

# the mean of a column over a window, by trapezoids
proc bench::mean {time values from to} {
    set sum 0.0
    set tp ""
    foreach t $time v $values {
        if {$t < $from} continue
        if {$t > $to} break
        if {$tp ne ""} { set sum [expr {$sum + 0.5 * ($v + $vp) * ($t - $tp)}] }
        set tp $t
        set vp $v
    }
    if {$tp eq "" || $tp <= $from} { error "bench: no samples from $from to $to s" }
    return [expr {$sum / ($tp - $from)}]
}

# the last sample of a column at or before a time
proc bench::at {time values when} {
    set last ""
    foreach t $time v $values {
        if {$t > $when} break
        set last $v
    }
    if {$last eq ""} { error "bench: no sample at or before $when s" }
    return $last
}

proc bench::decoder_op {name code range control} {
    return [bench::decoder_deck $name dc $code $range [list [bench::tia_load]] [list op {*}$control]]
}

# the groups at dac_array's ports, with their weights in units
variable bench::weights {t1 16 t2 16 t3 16 t4 16 t5 16 t6 16 t7 16 t8 16 t9 16 t10 16 t11 16 t12 16
    t13 16 t14 16 t15 16 b3 8 b2 4 b1 2 b0 1 bt 1}

# the blocks without the decoder or the top level: every group through its own switch into its own
# source, at 0.6 V and at 0.7 V, each range, gradient applied. BT stays dumped, as in the DAC.
# returns range -> group -> {i A g S}
proc bench::block_run {name} {
    variable weights
    variable array
    set dir [bench::env SIGNOFF_DIR]
    set vdd [bench::vdd]
    set groups [dict keys $weights]
    set lines [list [bench::head "$name: mirror, bias, array and switches, each group on its own source" dc] \
        "vdd vdd 0 $vdd" "vdump dump 0 $vdd" [bench::reference $vdd] \
        "vrng rng 0 $vdd" "vrng_n rng_n 0 0" "vpd pd 0 0" \
        "xmir iref vbn vbc rng rng_n hold hold_n dummy_on restart vdd 0 dac_mirror" \
        "xbias vbn vbc vdg pd hold hold_n dummy_on restart vdd 0 dac_bias" \
        "xarr [join $groups] vbn vbc 0 dac_array"]
    dict for {g units} $weights {
        set gates [expr {$g eq "bt" ? "0 vdd" : "vdd 0"}]
        lappend lines "xsw_$g out_$g dump $g $gates 0 dac_switch units=$units" "vout_$g out_$g 0 0.6"
    }
    set saved $array
    set array xarr
    set ctl [list "set num_threads=1" {*}[bench::gradient]]
    set array $saved
    foreach range {high low} level [list $vdd 0] {
        lappend ctl "alter vrng dc = $level" "alter vrng_n dc = [expr {$vdd - $level}]"
        foreach v {0.6 0.7} {
            foreach g $groups { lappend ctl "alter vout_$g dc = $v" }
            lappend ctl "op"
            foreach g $groups { lappend ctl "let i = -vout_$g#branch" "echo figure ${range}_${g}_$v \$&i" }
        }
    }
    set deck "$dir/$name.sp"
    bench::write $deck [join [concat $lines ".control" $ctl ".endc" ".end"] \n]
    set log [bench::ngspice $deck]
    bench::check_readback $log [bench::shifts latin] latin
    set out [dict create]
    foreach range {high low} {
        foreach g $groups {
            lassign [bench::echoed $log ${range}_${g}_0.6 ${range}_${g}_0.7] i6 i7
            dict set out $range $g [dict create i $i6 g [expr {($i7 - $i6) / 0.1}]]
        }
    }
    return $out
}

# the model's card, its group currents and conductances from a block run
proc bench::model_card {blocks {tau 100e-9}} {
    set words [list ".model moolat_model moolat vout0=0.6 tau=$tau"]
    dict for {range groups} $blocks {
        dict for {g ig} $groups {
            if {$g eq "bt"} continue
            lappend words [format "+ i_%s_%s=%.12e g_%s_%s=%.12e" $range $g [dict get $ig i] $range $g [dict get $ig g]]
        }
    }
    return [join $words \n]
}

# the model's full scale at each range from a block run: its current at 0.6 V and its output
# resistance, BT apart as in the DAC, printed as fs_ua_RANGE and fs_rout_mohm_RANGE
proc bench::model_full_scale {blocks} {
    foreach range {high low} {
        set i 0.0; set g 0.0
        dict for {group ig} [dict get $blocks $range] {
            if {$group eq "bt"} continue
            set i [expr {$i + [dict get $ig i]}]
            set g [expr {$g + [dict get $ig g]}]
        }
        bench::figure fs_ua_$range [expr {1e6 * $i}]
        bench::figure fs_rout_mohm_$range [expr {1e-6 / $g}]
    }
}

proc bench::model_dut {} {
    return "vdd vdd 0 [bench::vdd]\nndut out vdd 0 range pd d7 d6 d5 d4 d3 d2 d1 d0 moolat_model\n[bench::driven pd 0]"
}

proc bench::figure {name value {fmt %.6g}} {
    puts "$name = [format $fmt $value]"
}

proc bench::main {body} {
    if {[catch {uplevel #0 $body} msg opts]} {
        puts stderr "[file tail $::argv0]: $msg"
        if {[info exists ::env(MOOLAT_DEBUG)]} { puts stderr [dict get $opts -errorinfo] }
        exit 1
    }
    exit 0
}
