#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# reset_test.sh : Icarus reset test of cal_search
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
rtl=${1:-$root/rtl/cal_search.sv}
out=${SIGNOFF_DIR:-$root/build/reset}
mkdir -p "$out"

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "reset test: $tool is not installed"; exit 1; }
done

# The testbench comes first, so its timescale also applies to the RTL.
iverilog -g2012 -Wall -Wno-timescale -s cal_search_reset_tb -o "$out/reset_tb.vvp" \
    "$root/rtl/tb/cal_search_reset_tb.sv" "$rtl"
vvp -n "$out/reset_tb.vvp" | tee "$out/reset.log"

grep -Eq '^unknown_outputs = [0-9]+$' "$out/reset.log" \
    || { echo "reset test: no unknown_outputs figure in the log"; exit 1; }

# CPU time of this script and every tool it ran, for the CI table
PYTHONPATH="$root" python3 -m canmatch.cputime --process bash --children
