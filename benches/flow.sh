#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$root"
export TMPDIR=/tmp          # yosys's abc hangs on a long TMPDIR
export TERM=${TERM:-dumb}   # ... or with TERM unset

# a check that cannot run prints no figure
die() { echo "flow bench: $*" >&2; exit 2; }

for tool in yosys tclsh openroad klayout magic netgen iverilog vvp python3; do
    command -v "$tool" >/dev/null 2>&1 || die "$tool not found on PATH"
done
[ -n "${PDK_ROOT:-}" ] || die "PDK_ROOT is not set"
python=${PYTHON_EXE:-python3}
"$python" -c 'import klayout.db' 2>/dev/null || die "$python has no klayout module"
tech=$PDK_ROOT/sky130A/libs.tech
models=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog

work=$(mkdir -p "${SIGNOFF_DIR:-build/flow}" && cd "${SIGNOFF_DIR:-build/flow}" && pwd)
bash flow/run.sh "$work" || die "the flow failed"
results=$work/results/sky130hd/dac_decoder/base
netlist=$work/synth/build/decoder/dac_decoder.v
for f in 6_final.odb 6_final.gds 6_final.spef 6_final.v 6_final_pwr.v; do
    [ -s "$results/$f" ] || die "the flow left no $f"
done
[ -s "$netlist" ] || die "the flow left no gate netlist"

# timing: OpenSTA on the routed design and its extracted parasitics, with the SDC that the flow ran
# (constraints/dac_decoder.sdc and the 5% derate), each latch input at each corner
# a D that changes while a latch is open passes through, and OpenSTA books it as time borrowed with
# slack 0, so flow/sta.tcl adds the borrow left (max time borrow - actual time borrow) and setup is
# the margin to the closing edge (LE falling or PD rising) less the latch's setup time; hold is the
# slack of D against that edge, and each figure the worst over both clocks, D rising and falling
# and both corners
FLOW_RESULTS=$results FLOW_SDC=$work/dac_decoder.sdc \
    openroad -no_init -exit flow/sta.tcl >"$work/sta.log" 2>&1 || die "OpenSTA failed, see $work/sta.log"
grep '^sta: ' "$work/sta.log" | grep -v '^sta: untimed [0-9]' || true
figure() { sed -n "s/^sta: $1 \(-\?[0-9.]\+\) .*/\1/p" "$work/sta.log"; }
setup=
hold=
for corner in slow fast; do
    s=$(figure "$corner setup"); h=$(figure "$corner hold")
    [ -n "$s" ] && [ -n "$h" ] || die "no $corner slack in $work/sta.log"
    setup=$(printf '%s\n' $setup $s | sort -g | head -1)
    hold=$(printf '%s\n' $hold $h | sort -g | head -1)
done
untimed=$(sed -n 's/^sta: untimed \([0-9]\+\)$/\1/p' "$work/sta.log")
[ -n "$untimed" ] || die "no count of untimed latch inputs in $work/sta.log"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "untimed_latch_inputs = $untimed"

# drc: the kit's KLayout deck, front and back end and grid, on one thread
drc=$work/drc
rm -rf "$drc"; mkdir -p "$drc"
"$python" flow/pins.py "$results/6_final.gds" "$drc/dac_decoder.gds" || die "copying the pins failed"
klayout -b -r "$tech/klayout/drc/sky130A_mr.drc" -rd input="$drc/dac_decoder.gds" \
    -rd top_cell=dac_decoder -rd report="$drc/drc.lyrdb" -rd thr=1 \
    -rd feol=1 -rd beol=1 -rd offgrid=1 >"$drc/drc.log" 2>&1 || die "KLayout failed, see $drc/drc.log"
grep -q '<category>' "$drc/drc.lyrdb" 2>/dev/null || die "KLayout wrote no report, see $drc/drc.log"
drc_errors=$(grep -c '<item>' "$drc/drc.lyrdb" || true)
echo "drc_errors = $drc_errors"

# lvs: Magic extracts the routed GDS, netgen compares it with the flow's final netlist
lvs=$work/lvs
rm -rf "$lvs"; mkdir -p "$lvs"
(cd "$lvs" && FLOW_GDS=$results/6_final.gds FLOW_SPICE=$lvs/dac_decoder.spice \
    magic -dnull -noconsole -rcfile "$tech/magic/sky130A.magicrc" "$root/flow/extract.tcl" \
    >extract.log 2>&1) || die "Magic failed, see $lvs/extract.log"
[ -s "$lvs/dac_decoder.spice" ] || die "Magic wrote no netlist, see $lvs/extract.log"
(cd "$lvs" && FLOW_SPICE=$lvs/dac_decoder.spice FLOW_VERILOG=$results/6_final_pwr.v \
    FLOW_REPORT=$lvs/lvs.report netgen -batch source "$root/flow/lvs.tcl" >lvs.log 2>&1) \
    || die "netgen failed, see $lvs/lvs.log"
grep -q '^Final result' "$lvs/lvs.log" || die "netgen gave no result, see $lvs/lvs.log"
lvs_errors=$("$python" - "$lvs/lvs.json" <<'EOF'
import json, sys
count = 0
for circuit in json.load(open(sys.argv[1])):
    if "name" not in circuit:
        continue
    if "devices" in circuit:
        a, b = (dict(map(tuple, side)) for side in circuit["devices"])
        count += sum(abs(a.get(k, 0) - b.get(k, 0)) for k in set(a) | set(b))
    if "nets" in circuit:
        count += abs(circuit["nets"][0] - circuit["nets"][1])
    count += len(circuit.get("badnets", [])) + len(circuit.get("badelements", []))
    if "pins" in circuit:
        a, b = circuit["pins"]
        count += sum(x != y for x, y in zip(a, b)) + abs(len(a) - len(b))
print(count)
EOF
) || die "netgen's report is unreadable: $lvs/lvs.json"
# a mismatch the counts miss still counts once
if [ "$lvs_errors" -eq 0 ] && ! grep -q 'Circuits match uniquely\|Netlists match' "$lvs/lvs.log"; then
    lvs_errors=1
fi
echo "lvs_errors = $lvs_errors"

# cells added: every gate cell must keep its name and type, the rest the flow placed
cells() { sed -n 's/^ *\(sky130_fd_sc_hd__[a-z0-9_]*\) \+\\\?\([^ (]*\) *(.*/\2 \1/p' "$1" | sort; }
cells "$netlist" >"$work/cells_gate.txt"
cells "$results/6_final_pwr.v" >"$work/cells_final.txt"
[ -s "$work/cells_gate.txt" ] && [ -s "$work/cells_final.txt" ] || die "no cells read from the netlists"
lost=$(comm -23 "$work/cells_gate.txt" "$work/cells_final.txt")
[ -z "$lost" ] || die "the flow changed or removed gate cells: $(echo $lost)"
comm -13 "$work/cells_gate.txt" "$work/cells_final.txt" >"$work/cells_added.txt"
awk '{print $2}' "$work/cells_added.txt" | sort | uniq -c | sed 's/^ */added /'
echo "cells_added = $(wc -l <"$work/cells_added.txt")"

# the decoder's bench on the flow's final netlist, kit models with unit delays
sim=$work/sim
rm -rf "$sim"; mkdir -p "$sim"
source benches/decoder_tb.sh
decoder_tb "$sim" final -DFUNCTIONAL -DUNIT_DELAY=#1 tests/dac_decoder_tb.sv "$results/6_final.v" \
    "$models/primitives.v" "$models/sky130_fd_sc_hd.v"
echo "decoder_failures = $count"

[ "$untimed" -eq 0 ] || { echo "flow bench: $untimed latch inputs untimed" >&2; exit 1; }
[ "$count" -eq 0 ] || { echo "flow bench: the final netlist fails the decoder bench" >&2; exit 1; }
