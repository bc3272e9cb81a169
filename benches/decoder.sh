#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$root"
export TMPDIR=/tmp          # yosys's abc hangs on a long TMPDIR
export TERM=${TERM:-dumb}   # ... or with TERM unset

# a step that cannot run prints no figure
die() { echo "decoder bench: $*" >&2; exit 2; }

for tool in yosys tclsh iverilog vvp cmp; do
    command -v "$tool" >/dev/null 2>&1 || die "$tool not found on PATH"
done
[ -n "${PDK_ROOT:-}" ] || die "PDK_ROOT is not set"
kit=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd
for f in "$kit/verilog/primitives.v" "$kit/verilog/sky130_fd_sc_hd.v" \
         "$kit/spice/sky130_fd_sc_hd.spice"; do
    [ -r "$f" ] || die "kit file $f not found"
done

out=build/decoder
mkdir -p "$out"
rm -f "$out/dac_decoder.v" "$out/dac_decoder.spice" "$out"/*.vvp "$out"/*.sim.log

# the commands of `make decoder`, into build/decoder
yosys -q -l "$out/yosys.log" -c synth/dac_decoder.tcl >/dev/null 2>&1 \
    || die "yosys failed, see $out/yosys.log"
tclsh synth/gate2spice.tcl "$out/dac_decoder.v" "$kit/spice/sky130_fd_sc_hd.spice" \
    "$out/dac_decoder.spice" || die "gate2spice failed"

source benches/decoder_tb.sh

count=
decoder_tb "$out" rtl tests/dac_decoder_tb.sv rtl/dac_decoder.sv
n_rtl=$count
decoder_tb "$out" gate -DFUNCTIONAL -DUNIT_DELAY=#1 tests/dac_decoder_tb.sv "$out/dac_decoder.v" \
    "$kit/verilog/primitives.v" "$kit/verilog/sky130_fd_sc_hd.v"
n_gate=$count

stale=0
if [ ! -f spice/dac_decoder.spice ]; then
    echo "spice/dac_decoder.spice: missing, counted as stale"
    stale=1
elif ! cmp -s spice/dac_decoder.spice "$out/dac_decoder.spice"; then
    echo "spice/dac_decoder.spice: differs from a fresh one ($out/dac_decoder.spice), stale"
    stale=1
else
    echo "spice/dac_decoder.spice: equals a fresh one"
fi

# disagreeing vectors, plus one for a stale netlist
echo "failures = $((n_rtl + n_gate + stale))"
