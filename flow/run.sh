#!/usr/bin/env bash
# Correlator through the stock OpenROAD flow, then timing and power on its final database
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out="${SIGNOFF_DIR:-$root/build/flow}"
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"
: "${PDK_ROOT:?PDK_ROOT must hold sky130A}"
for tool in make yosys openroad iverilog vvp python3; do
    command -v "$tool" >/dev/null || { echo "flow: $tool is not on the PATH" >&2; exit 1; }
done

export COEWAKE_ROOT="$root" CORRELATOR_SDC="$root/flow/correlator.sdc"
# abc writes its temporary files there
export TMPDIR=/tmp
work="$out/orfs"
checks="$out/checks"
rm -rf "$work" "$checks"
mkdir -p "$work" "$checks"
results="$work/results/sky130hd/correlator/base"

# stock flow, RTL to routed database and GDS
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish > "$out/flow.log" 2>&1; then
    tail -n 30 "$out/flow.log" >&2
    echo "flow: the stock flow stopped, see $out/flow.log" >&2
    exit 1
fi
for file in 6_final.odb 6_final.v 6_final.gds; do
    test -s "$results/$file" || { echo "flow: the flow left no $file" >&2; exit 1; }
done

# Switching activity from the routed netlist on one matching frame. The
# cells' functional models have zero delay apart from 1 ns at the flip-flops,
# so glitches are not counted.
address=$(awk '$1 == "addr" { sub(/^0x/, "", $2); print $2 }' "$root/tests/cases/node_address.txt")
bits=$(awk '$1 == "bits" { print $2; exit }' "$root/tests/cases/frames/wake.txt")
models="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$checks/activity.vvp" \
    "$models/primitives.v" "$models/sky130_fd_sc_hd.v" "$results/6_final.v" "$root/flow/activity_tb.sv" \
    > "$checks/activity_build.log" 2>&1 || { cat "$checks/activity_build.log" >&2; exit 1; }
vvp -n "$checks/activity.vvp" +addr="$address" +bits="$bits" +vcd="$checks/activity.vcd" > "$checks/activity.log" 2>&1
grep -qx 'flag = 1' "$checks/activity.log" || {
    cat "$checks/activity.log" >&2
    echo "flow: the routed netlist did not raise flag on the matching frame" >&2
    exit 1
}

# layout checks, then one OpenSTA session a corner
export FLOW_RESULTS="$results" CHECK_OUT="$checks" STA_OUT="$checks"
openroad -no_init -exit -threads 1 "$root/flow/layout_check.tcl" > "$checks/layout.log" 2>&1 \
    || { tail -n 20 "$checks/layout.log" >&2; exit 1; }

liberty="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
rules="$PDK_ROOT/sky130A/libs.tech/openlane"
while read -r corner library extraction; do
    if [ "$corner" = typical ]; then export STA_VCD="$checks/activity.vcd"; else unset STA_VCD; fi
    STA_CORNER="$corner" STA_LIBERTY="$liberty/sky130_fd_sc_hd__$library.lib" \
        STA_RCX="$rules/rules.openrcx.sky130A.$extraction.calibre" \
        openroad -no_init -exit -threads 1 "$root/flow/sta.tcl" > "$checks/$corner.log" 2>&1 \
        || { tail -n 20 "$checks/$corner.log" >&2; exit 1; }
done <<'CORNERS'
slow ss_100C_1v60 max
fast ff_n40C_1v95 min
typical tt_025C_1v80 nom
CORNERS

python3 "$root/scripts/flow_figures.py" "$checks"

# CPU time of every process started here; times must run in this shell,
# since a subshell has no children of its own
times > "$checks/times.txt"
cpu=$(awk 'NR == 2 {
    total = 0
    for (field = 1; field <= 2; field++) {
        split($field, part, "m"); sub("s", "", part[2]); total += part[1] * 60 + part[2]
    }
    printf "%.0f", total }' "$checks/times.txt")
echo "flow: $cpu CPU s, $SECONDS s wall"
