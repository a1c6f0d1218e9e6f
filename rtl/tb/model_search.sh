#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# model_search.sh : one calibrated search of the canmatch model
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
out=${SIGNOFF_DIR:-$root/build/model_search}

if [ $# -lt 3 ] || [ $# -gt 4 ]; then
    echo "usage: model_search.sh PARAMS WORDS KEY [CODE]"
    exit 1
fi
params=$1
words=$2
key=$3
code=${4:-}

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "model search: $tool is not installed"; exit 1; }
done
for file in "$params" "$words"; do
    [ -r "$file" ] || { echo "model search: cannot read $file"; exit 1; }
done
mkdir -p "$out"

# The testbench comes first, so its timescale also applies to cal_search.
iverilog -g2012 -Wall -Wno-timescale -s canmatch_model_tb -o "$out/model_tb.vvp" \
    "$root/rtl/tb/canmatch_model_tb.sv" "$root/rtl/canmatch_model.sv" "$root/rtl/cal_search.sv"

plusargs=("+params=$params" "+words=$words" "+key=$key")
if [ -n "$code" ]; then
    plusargs+=("+code=$code")
fi

vvp -n "$out/model_tb.vvp" "${plusargs[@]}" | tee "$out/model_search.log" \
    || { echo "model search: the simulation failed"; exit 1; }

for figure in model_code model_t_search_ns model_fire_rep_ns_{1..7} \
              model_energy_fj model_ml_ratio model_i_standby_ua model_cal_done_ns; do
    grep -Eq "^$figure = [-+0-9.eE]+$" "$out/model_search.log" \
        || { echo "model search: no $figure in the log"; exit 1; }
done
