#!/usr/bin/env tclsh
# gate2spice.tcl: the gate netlist of dac_decoder (yosys write_verilog -noattr) as a
# SPICE subcircuit of sky130_fd_sc_hd instances.
#   tclsh synth/gate2spice.tcl GATE.v KIT.spice OUT.spice
# Pins of each instance follow the kit's own .subckt line in KIT.spice; VPWR and VPB
# go to VDD, VGND and VNB to VSS. Bus bits lose their brackets (d[7] -> d7), internal
# nets _N_ become nN, instances xN, an unused output nc_xN_PIN. Kit cells are neither
# copied nor included.
# Anything the parser does not know (assign, constants, other modules) is an error.

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh gate2spice.tcl GATE.v KIT.spice OUT.spice"
    exit 2
}
lassign $argv gatefile kitfile outfile

# The subcircuit's pins, in the order fixed by the architecture.
set pins {}
foreach i {7 6 5 4 3 2 1 0} { lappend pins d$i }
lappend pins range_i le
for {set i 0} {$i < 19} {incr i} { lappend pins sw$i }
for {set i 0} {$i < 19} {incr i} { lappend pins sw_n$i }
lappend pins rng rng_n
set supplies {VDD VSS}
set power {VPWR VDD VPB VDD VGND VSS VNB VSS}

proc fail {msg} { puts stderr "gate2spice: $msg"; exit 1 }

# Pin order of every kit cell, from its .subckt line (with + continuations).
set f [open $kitfile r]
set kit [dict create]
set cur {}
while {[gets $f line] >= 0} {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name rest]} {
        set cur $name
        dict set kit $cur [regexp -all -inline {\S+} $rest]
    } elseif {$cur ne "" && [regexp {^\+\s*(.*)$} $line -> rest]} {
        dict set kit $cur [concat [dict get $kit $cur] [regexp -all -inline {\S+} $rest]]
    } else {
        set cur {}
    }
}
close $f

# A net of the gate netlist as a SPICE node.
proc node {net} {
    if {[regexp {^(d|sw|sw_n)\[(\d+)\]$} $net -> base idx]} { return $base$idx }
    if {[regexp {^(range_i|le|rng|rng_n)$} $net]} { return $net }
    if {[regexp {^_(\d+)_$} $net -> n]} { return n$n }
    fail "unknown net '$net'"
}

set f [open $gatefile r]
set text [read $f]
close $f

if {![regexp {module\s+dac_decoder\s*\(([^;]*)\);(.*?)\mendmodule} $text -> portlist body]} {
    fail "no module dac_decoder in $gatefile"
}
foreach bad {assign always {1'b} {1'h} defparam} {
    if {[string first $bad $body] >= 0} { fail "'$bad' in the gate netlist is not handled" }
}

# Port bits declared by the netlist must be exactly the pins above.
set declared {}
foreach {-> dir range name} [regexp -all -inline {\m(input|output)\s+(\[\d+:\d+\]\s*)?(\w+)\s*;} $body] {
    if {$range eq ""} {
        lappend declared $name
    } else {
        regexp {\[(\d+):(\d+)\]} $range -> hi lo
        for {set i $lo} {$i <= $hi} {incr i} { lappend declared $name$i }
    }
}
if {[lsort $declared] ne [lsort $pins]} {
    fail "ports of the gate netlist differ from the pin list: [lsort $declared]"
}

# Instances: "celltype inst ( .PIN(net), ... );"
set lines {}
set count [dict create]
foreach {-> type inst conns} [regexp -all -inline {\m(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\(([^;]*)\);} $body] {
    if {![dict exists $kit $type]} { fail "cell $type is not in $kitfile" }
    set map [dict create {*}$power]
    foreach {-> pin net} [regexp -all -inline {\.(\w+)\(([^()]*)\)} $conns] {
        dict set map $pin [node [string trim $net]]
    }
    if {![regexp {^_(\d+)_$} $inst -> n]} { fail "unexpected instance name $inst" }
    set nodes {}
    foreach pin [dict get $kit $type] {
        if {[dict exists $map $pin]} {
            lappend nodes [dict get $map $pin]
        } elseif {$pin in {X Y Q Q_N HI LO}} {
            lappend nodes nc_x${n}_$pin   ;# an unused output gets a node of its own
        } else {
            fail "$inst: input pin $pin of $type is not connected"
        }
    }
    lappend lines "x$n [join $nodes] $type"
    dict incr count $type
}
set ncells [llength $lines]
if {$ncells == 0} { fail "no kit cells in $gatefile" }
# Every cell instance in the body must have been read.
set seen [llength [regexp -all -inline {\msky130_fd_sc_hd__\w+\s+\S+\s*\(} $body]]
if {$seen != $ncells} { fail "read $ncells of $seen instances" }

set o [open $outfile w]
puts $o "* dac_decoder: segment decoder and update latch of moolat, on sky130_fd_sc_hd."
puts $o "* GENERATED, do not edit. Made by `make decoder` from rtl/dac_decoder.sv:"
puts $o "*   TMPDIR=/tmp TERM=dumb yosys -q -c synth/dac_decoder.tcl"
puts $o "*   tclsh synth/gate2spice.tcl build/decoder/dac_decoder.v \\"
puts $o "*     \$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice \\"
puts $o "*     spice/dac_decoder.spice"
puts $o "* Kit cells are not included here: the simulator or sign-off tool supplies them."
set cells {}
dict for {t c} $count { lappend cells "$c x [string map {sky130_fd_sc_hd__ {}} $t]" }
puts $o "* $ncells cells: [join [lsort -dictionary -index 2 $cells] {, }]"
puts $o ""
set head ".subckt dac_decoder"
set all [concat $pins $supplies]
set row $head
foreach p $all {
    if {[string length "$row $p"] > 100} { puts $o $row; set row "+" }
    append row " $p"
}
puts $o $row
foreach l $lines { puts $o $l }
puts $o ".ends dac_decoder"
close $o
