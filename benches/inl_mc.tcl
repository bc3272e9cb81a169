# inl_mc: INL and DNL of one mismatch sample (specification row mismatch_yield).
# Low range only, as the specification sets it; signoff runs it at ss with MC_MM_SWITCH = 1 and a
# fixed seed a sample. The gradient is applied for the Latin square on top of the sample's own draw
# (the kit's delvto is read first and the gradient added to it). One .dc sweep of the 256 codes, its
# switch lines driven by a stand-in with the decoder's logic (tcl/bench.tcl, bench::decoder_stand_in).
# Prints: pass (1 when INL <= 1 LSB and DNL <= 0.5 LSB), inl_lsb, dnl_lsb, gradient_units.
source [file join [file dirname [info script]] .. tcl bench.tcl]

bench::main {
    set dir [bench::env SIGNOFF_DIR]
    set vdd [bench::vdd]
    set latin [bench::shifts latin]
    set deck "$dir/inl_mc.sp"
    bench::write $deck [join [list [bench::head "inl_mc: low range, 256 codes, one mismatch sample" dc \
            [bench::decoder_stand_in]] \
        [bench::dut] [bench::tia_load] [bench::code_decoder] \
        "vcode code 0 0" "vrange range 0 0" "vle le 0 $vdd" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "save vload#branch" [bench::read_base] [bench::write_shifts $latin latin] \
        "dc vcode 0 255 1" "wrdata $dir/inl_mc.data vload#branch" ".endc" ".end"] \n]
    set log [bench::ngspice $deck]
    set units [bench::check_readback $log $latin latin]
    set r [linearity::extract [bench::sunk [dict get [bench::read_data $dir/inl_mc.data] vload#branch]] 8]
    set inl [dict get $r max_inl]
    set dnl [dict get $r max_dnl]
    bench::figure pass [expr {($inl <= 1.0 && $dnl <= 0.5) ? 1 : 0}] %d
    bench::figure inl_lsb $inl
    bench::figure dnl_lsb $dnl
    bench::figure gradient_units $units %d
}
