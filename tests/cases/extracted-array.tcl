source [file join [file dirname [info script]] .. .. tcl placement.tcl]
set n 16
set lines [list "* extracted-style dac_array for tests/units.test, written by tests/cases/extracted-array.tcl" \
    ".subckt dac_array T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 B3 B2 B1 B0 BT VBN VBC VSS"]
set k 0
for {set r 0} {$r < $n} {incr r} {
    for {set c 0} {$c < $n} {incr c} {
        set node [format xu_%02d_%02d_n $r $c]
        # Magic keeps no drain and source order: alternate it
        set m1 [expr {($r + $c) % 2 ? "VSS VBN $node" : "$node VBN VSS"}]
        lappend lines "X[incr k] $m1 VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6"
        lappend lines "X[incr k] [placement::net $r $c $n] VBC $node VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58\n+ as=0.58 ps=4.58 w=2 l=3"
    }
}
foreach i {1 2} {
    lappend lines "X[incr k] VSS VSS net_$i VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6" \
        "X[incr k] VSS VSS net_$i VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=3"
}
lappend lines "Cw0 B0 B1 9.27649e-14" "Cw1 VBN VSS 1.5e-12" ".ends"
set f [open [file join [file dirname [info script]] extracted-array.spice] w]
puts $f [join $lines \n]
close $f
