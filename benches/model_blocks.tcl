source [file join [file dirname [info script]] .. tcl bench.tcl]

# the block run that sets the model's parameters, alone, and the model's full scale from it, as the
# model bench prints them. The fs_rout_high row and its fault need no more: the model bench also
# sweeps every code twice on transistors, and under the bias fault that took 7 minutes at ss_hot.
bench::main {
    bench::model_full_scale [bench::block_run model_blocks]
    bench::figure gradient_units [dict size [bench::units]] %d
}
