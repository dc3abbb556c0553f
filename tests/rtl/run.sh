#!/bin/sh
# Build and run the correlator testbench in Icarus
set -e
root=$(cd "$(dirname "$0")/../.." && pwd)
out="${SIGNOFF_DIR:-$root/build/rtl}"
mkdir -p "$out"

iverilog -g2012 -Wall -I "$root/tests/rtl" -o "$out/correlator_tb.vvp" \
    "$root/rtl/correlator.sv" "$root/tests/rtl/correlator_tb.sv"
vvp -n "$out/correlator_tb.vvp" +frames="$root/tests/cases/frames" | tee "$out/correlator_tb.log"

# vvp exits 0 even when checks fail, so the verdict is taken from the last line
tail -n 1 "$out/correlator_tb.log" | grep -Eq '^[0-9]+ passed, 0 failed$'
