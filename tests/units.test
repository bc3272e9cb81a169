package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl bench.tcl]

proc netlist {name} { return [bench::slurp [file join $::root $name]] }
proc extracted {} { return [netlist tests/cases/extracted-array.spice] }

proc rejection {text} {
    if {[catch {bench::find_units $text 16} m]} { return $m }
    return accepted
}

test units-extracted {the extracted-style array: 256 units, each by its labelled node} -body {
    set u [bench::find_units [extracted] 16]
    list [dict size $u] [dict get $u {3 10}] [dict get $u {0 0}]
} -result {256 {tag 03_10 m1 x117 n xu_03_10_n m2 x118} {tag 00_00 m1 x1 n xu_00_00_n m2 x2}}

test units-either-diffusion {a unit whose source is written first is found as well} -body {
    dict get [bench::find_units [extracted] 16] {0 1} m1
} -result x3

test units-schematic {the schematic: 256 instances xu_RR_CC} -body {
    set u [bench::find_units [netlist spice/dac_array.spice] 16]
    list [dict size $u] [dict get $u {8 9}]
} -result {256 {tag 08_09 m1 xu_08_09.xm1 m2 xu_08_09.xm2 n xu_08_09.n}}

test units-missing {a missing M1 is rejected} -body {
    rejection [regsub -line {^X117 .*$} [extracted] ""]
} -result {bench: dac_array holds 256 unit sites with 255 complete units, not 256}

test units-doubled {a second M1 on one unit's node is rejected} -body {
    rejection [string map {".ends" "X9999 xu_05_05_n VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=6\n.ends"} [extracted]]
} -result {bench: unit 05_05 has two devices as its M1}

test units-outside {a unit beyond the array is rejected} -body {
    rejection [string map {".ends" "X9999 xu_16_00_n VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=6\n.ends"} [extracted]]
} -result {bench: unit 16 00 lies outside the 16x16 array}

test units-no-array {a netlist with no dac_array is rejected} -body {
    rejection "* nothing\n.end"
} -result {bench: no dac_array in the netlist}

proc coupled {lines} {
    return ".subckt dac_array T1 T2 B0 VBN VBC VSS\n[join $lines \n]\n.ends"
}

test coupling-sum {VBN to the group nets, either node order, plain and suffixed values} -body {
    set text [coupled {"C0 VBN T1 2e-15" "Cw1 T2 VBN 1.5f" "C2 VBN VBC 9e-14" "C3 B0 VSS 4e-15"}]
    format %.3g [expr {1e15 * [bench::coupling $text dac_array vbn {t1 t2 b0}]}]
} -result 3.5

test coupling-one-group {a net outside the list adds nothing} -body {
    set text [coupled {"C0 VBN T1 2e-15" "Cw1 T2 VBN 1.5f"}]
    format %.3g [expr {1e15 * [bench::coupling $text dac_array vbn {t2}]}]
} -result 1.5

test coupling-garbled {a garbled value is rejected} -body {
    set text [coupled {"C0 VBN T1 2e-15" "Cw1 T2 VBN 1.5ff"}]
    catch {bench::coupling $text dac_array vbn {t1 t2}} m
    set m
} -result {bench: '1.5ff' is no SPICE value}

test coupling-schematic {the schematic, with no capacitor, is rejected} -body {
    catch {bench::coupling [netlist spice/dac_array.spice] dac_array vbn {t1 t2}} m
    set m
} -result {bench: dac_array holds no capacitor: not an extracted netlist}

test settle-falling {a ramp from 1 to 0 sampled at 0.5: enters 0 +- 0.25 at 0.75, interpolated} -body {
    bench::settle {0 0.5 1.0 1.5} {1.0 0.5 0.0 0.0} 0 2 0.0 0.25
} -result 0.75

test settle-rising {the same ramp from below, against a final value of 2} -body {
    bench::settle {0 0.5 1.0 1.5} {1.0 1.5 2.0 2.0} 0 2 2.0 0.25
} -result 0.75

test settle-start {time counts from start, and samples before it are ignored} -body {
    bench::settle {0 1 1.5 2.0 2.5} {5.0 1.0 0.5 0.0 0.0} 1 3 0.0 0.25
} -result 0.75

test settle-stop {a sample at or after stop is outside the window: never settled, the last sample} -body {
    bench::settle {0 0.5 1.0 1.5} {1.0 0.9 0.8 0.0} 0 1.5 0.0 0.25
} -result 1.0

test settle-inside {already within the band from start} -body {
    bench::settle {0 0.5 1.0} {0.1 -0.1 0.0} 0 2 0.0 0.25
} -result 0.0

test settle-band {half the band takes longer: 0.875} -body {
    bench::settle {0 0.5 1.0 1.5} {1.0 0.5 0.0 0.0} 0 2 0.0 0.125
} -result 0.875

test beyond-overshoot {a triangle 1 above the upper level, 2 wide: 1 of charge, a peak of 1} -body {
    bench::beyond {0 1 2 3 4} {0.0 2.0 3.0 2.0 2.0} 0 4 0.0 2.0
} -result {1.0 1.0}

test beyond-either-side {below the lower level counts too, in either order of the levels} -body {
    bench::beyond {0 1 2 3} {1.0 -1.0 1.0 1.0} 0 3 2.0 0.0
} -result {1.0 1.0}

test beyond-window {samples before start and after stop are left out} -body {
    bench::beyond {0 1 2 3 4 5} {9.0 0.0 0.5 0.0 9.0 9.0} 1 3 0.0 0.25
} -result {0.25 0.25}

test beyond-inside {a current within the span has none} -body {
    bench::beyond {0 1 2} {0.1 0.2 0.3} 0 2 0.0 1.0
} -result {0.0 0.0}

test mean-ramp {a ramp from 0 to 2 over 2 s averages 1} -body {
    bench::mean {0 1 2} {0.0 1.0 2.0} 0 2
} -result 1.0

test mean-alternating {a step-to-step ringing about 2 averages out over whole pairs} -body {
    bench::mean {0 1 2 3 4} {2.0 -21.0 25.0 -21.0 25.0} 1 3
} -result 2.0

test mean-empty {a window with no samples is an error} -body {
    catch {bench::mean {0 1} {1.0 1.0} 5 6} m
    set m
} -result {bench: no samples from 5 to 6 s}

test at-last-sample {the last sample at or before a time} -body {
    list [bench::at {0 1 2} {5 6 7} 1.5] [bench::at {0 1 2} {5 6 7} 2] [bench::at {0 1 2} {5 6 7} 9]
} -result {6 7 7}

test at-before-start {a time before the first sample is an error} -body {
    catch {bench::at {1 2} {5 6} 0.5} m
    set m
} -result {bench: no sample at or before 0.5 s}

test pd-wave-entry {PD rises 1 ns after entry and stays up} -body {
    set ::env(SIGNOFF_VDD) 1.8
    bench::pd_wave 2e-06
} -cleanup { unset ::env(SIGNOFF_VDD) } -result {0 0 2e-06 0 2.001e-06 1.8}

test pd-wave-release {with a release, PD falls 1 ns after it} -body {
    set ::env(SIGNOFF_VDD) 1.6
    bench::pd_wave 2e-06 0.001002
} -cleanup { unset ::env(SIGNOFF_VDD) } -result {0 0 2e-06 0 2.001e-06 1.6 0.001002 1.6 0.001002001 0}

# a start-up file in a folder of tests/cases stands for signoff's; the copy goes to a temporary folder
proc sweep_init {case} {
    set ::env(SPICE_USERINIT_DIR) [file join $::root tests cases $case]
    set ::env(SIGNOFF_DIR) [makeDirectory sweep_init_run]
    catch {bench::slurp [file join [bench::sweep_init] .spiceinit]} m
    unset ::env(SPICE_USERINIT_DIR) ::env(SIGNOFF_DIR)
    return $m
}

test sweep-init {the sweeps' start-up file: signoff's, with Spectre compatibility for HSPICE's} -body {
    sweep_init spiceinit-hsa
} -result "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=spe\nset numdgt=10\n\n"

test sweep-init-none {a start-up file with no ngbehavior line is rejected} -body {
    sweep_init spiceinit-plain
} -result {bench: signoff's start-up file sets no ngbehavior: the sweeps' copy is not needed}

cleanupTests
