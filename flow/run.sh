#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh : cal_search through the stock OpenROAD flow
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=${SIGNOFF_DIR:-$root/build/flow}

# Yosys's ABC writes its scratch files under TMPDIR.
export TMPDIR=/tmp
export CANMATCH_ROOT=$root

for tool in make yosys openroad; do
    command -v "$tool" >/dev/null || { echo "flow: $tool is not installed"; exit 1; }
done
test -f "$flow_home/Makefile" || { echo "flow: no ORFS flow under $flow_home"; exit 1; }

# ----------------------------------------------------------------------------
# Place and route
# ----------------------------------------------------------------------------

mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work"/{logs,objects,reports,results}
orfs=(make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")

if ! "${orfs[@]}" route > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log"
    echo "flow: ORFS stopped before the routed design, see $work/flow.log"
    exit 1
fi

# ----------------------------------------------------------------------------
# Corner timing
# ----------------------------------------------------------------------------

logs=$work/logs/ihp-sg13g2/cal_search/base

# ORFS pipes this run through tee, so its status is lost. The figures read
# below are the check instead.
"${orfs[@]}" run RUN_SCRIPT="$root/flow/report.tcl" RUN_LOG_NAME_STEM=7_corners \
    > "$work/corners.log" 2>&1 || true

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# The detailed router prints its count after every pass, and the last one
# stands.
drc=$(sed -nE 's/.*Number of violations = ([0-9]+)\.?$/\1/p' "$logs/5_2_route.log" | tail -n 1) || true
antenna=$(sed -nE 's/^antenna_nets = ([0-9]+)$/\1/p' "$work/corners.log")
slow=$(sed -nE 's/^slack_slow_ns = (-?[0-9.]+)$/\1/p' "$work/corners.log")
fast=$(sed -nE 's/^slack_fast_ns = (-?[0-9.]+)$/\1/p' "$work/corners.log")

grep -E ' corner: setup ' "$work/corners.log" || true
if [[ -z $drc || -z $antenna || -z $slow || -z $fast ]]; then
    tail -n 40 "$work/corners.log"
    echo "flow: a figure is missing from $logs/5_2_route.log or $work/corners.log"
    exit 1
fi

echo "route_violations = $((drc + antenna))"
echo "slack_slow_ns = $slow"
echo "slack_fast_ns = $fast"

# CPU time of this script and every tool it ran, for the CI table
PYTHONPATH="$root" python3 -m canmatch.cputime --process bash --children
