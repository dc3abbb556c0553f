#!/bin/sh
# Reset test of the correlator in Icarus, from unknown and from all-ones registers
set -e
root=$(cd "$(dirname "$0")/../.." && pwd)
out="${SIGNOFF_DIR:-$root/build/rtl}/reset_x"
mkdir -p "$out"

iverilog -g2012 -Wall -I "$root/tests/rtl" -o "$out/reset_x.vvp" "$root/rtl/correlator.sv" "$root/tests/rtl/reset_x_tb.sv"

total=0
for start in unknown ones; do
    vvp -n "$out/reset_x.vvp" +start=$start > "$out/$start.log"
    cat "$out/$start.log"
    # vvp exits 0 even when the bench stops early, so the count must be there
    count=$(sed -n "s/^unknown outputs after a power-up with $start registers: \([0-9][0-9]*\) of [1-9][0-9]* checks$/\1/p" "$out/$start.log")
    if [ -z "$count" ]; then
        echo "the run from $start registers printed no count; see $out/$start.log"
        exit 1
    fi
    total=$((total + count))
done
echo "unknown_outputs = $total"
