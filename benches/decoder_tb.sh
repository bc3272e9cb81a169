# die comes from the scripts that source this file, benches/decoder.sh and benches/flow.sh
decoder_tb() {
    local dir=$1 name=$2; shift 2
    iverilog -g2012 -o "$dir/$name.vvp" "$@" >"$dir/$name.compile.log" 2>&1 \
        || { cat "$dir/$name.compile.log" >&2; die "iverilog failed on the $name bench"; }
    vvp -n "$dir/$name.vvp" >"$dir/$name.sim.log" 2>&1 \
        || { tail -20 "$dir/$name.sim.log" >&2; die "vvp failed on the $name bench"; }
    grep '^disagree' "$dir/$name.sim.log" | sed "s/^/$name: /" || true
    local line
    line=$(grep -E '^dac_decoder_tb: [0-9]+ disagreeing vectors of [0-9]+$' "$dir/$name.sim.log") \
        || die "the $name bench did not finish (see $dir/$name.sim.log)"
    set -- $line
    [ "$6" -gt 0 ] || die "the $name bench ran no vectors"
    echo "$name: $2 disagreeing vectors of $6"
    # disagreeing vectors, for the caller
    count=$2
}
