#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$root"
# ORFS's WORK_HOME
work=$(mkdir -p "${1:-build/flow}" && cd "${1:-build/flow}" && pwd)
export TMPDIR=/tmp TERM=${TERM:-dumb}

die() { echo "flow: $*" >&2; exit 2; }
[ -n "${PDK_ROOT:-}" ] || die "PDK_ROOT is not set"
[ -n "${FLOW_HOME:-}" ] || die "FLOW_HOME is not set"
case "$work/" in "$FLOW_HOME"/*) die "WORK must lie outside \$FLOW_HOME" ;; esac
kit=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd

# synthesis in a folder of its own, so that build/decoder is left to the decoder bench
synth=$work/synth
rm -rf "$synth" "$work/results" "$work/logs" "$work/reports" "$work/objects"
mkdir -p "$synth"
ln -s "$root/rtl" "$synth/rtl"
ln -s "$root/synth" "$synth/synth"
(cd "$synth" && yosys -q -l yosys.log -c synth/dac_decoder.tcl >/dev/null 2>&1) \
    || die "yosys failed, see $synth/yosys.log"
netlist=$synth/build/decoder/dac_decoder.v
tclsh synth/gate2spice.tcl "$netlist" "$kit/spice/sky130_fd_sc_hd.spice" "$synth/dac_decoder.spice" \
    || die "gate2spice failed"
cmp -s "$synth/dac_decoder.spice" spice/dac_decoder.spice \
    || die "gate2spice of the routed netlist differs from spice/dac_decoder.spice (make decoder)"
echo "flow: the netlist to route equals spice/dac_decoder.spice"

# the pin timing of constraints/ with the flow's 5% derate
sdc=$work/dac_decoder.sdc
{ cat constraints/dac_decoder.sdc
  echo "set_timing_derate -early 0.95"
  echo "set_timing_derate -late 1.05"; } >"$sdc"

orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work"
      FLOW_DIR="$root/flow" FLOW_NETLIST="$netlist" FLOW_SDC="$sdc" NUM_CORES=2)
"${orfs[@]}" finish >"$work/flow.log" 2>&1 || { tail -30 "$work/flow.log" >&2; die "ORFS failed, see $work/flow.log"; }

# the final netlist with supplies, for LVS
results=$work/results/sky130hd/dac_decoder/base
openroad -no_init -exit <(printf '%s\n' "read_db $results/6_final.odb" \
    "write_verilog -include_pwr_gnd $results/6_final_pwr.v") >"$work/pwr_netlist.log" 2>&1 \
    || die "writing the powered netlist failed, see $work/pwr_netlist.log"
echo "flow: routed into $results"
