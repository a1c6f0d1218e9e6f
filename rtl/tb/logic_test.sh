#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# logic_test.sh : Verilator logic bench of the canmatch model
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
params=${1:-$root/tests/cases/model_params_tt.txt}
out=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$out"

command -v verilator >/dev/null || { echo "logic bench: verilator is not installed"; exit 1; }

# The C++ is built at -O1 on one job, which keeps the whole script under half
# a CPU minute. Higher levels only lengthen the build of a run this short.
verilator --binary --timing -O0 --build-jobs 1 -Wno-fatal -Wno-lint -Wno-style \
    -MAKEFLAGS "OPT_FAST=-O1 OPT_SLOW=-O1 OPT_GLOBAL=-O1" \
    --timescale 1ns/1fs --top-module canmatch_logic_tb \
    --Mdir "$out/obj" -o canmatch_logic_tb \
    "$root/rtl/tb/canmatch_logic_tb.sv" "$root/rtl/canmatch_model.sv" "$root/rtl/cal_search.sv" \
    > "$out/build.log" 2>&1 \
    || { tail -n 30 "$out/build.log"; echo "logic bench: build failed"; exit 1; }

"$out/obj/canmatch_logic_tb" "+params=$params" | tee "$out/logic.log"

grep -Eq '^failures = [0-9]+$' "$out/logic.log" \
    || { echo "logic bench: no failures figure in the log"; exit 1; }

# CPU time of this script and every tool it ran, for the CI table
PYTHONPATH="$root" python3 -m canmatch.cputime --process bash --children
