#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh : block sweeps, model and transistor search at one corner
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
out=${SIGNOFF_DIR:?the model bench runs under signoff, which sets SIGNOFF_DIR}
header=${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}
netlist=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}
stdcells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
export PYTHONPATH="$root"

for tool in ngspice iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "model bench: $tool is not installed"; exit 1; }
done
for file in "$header" "$netlist" "$stdcells"; do
    test -f "$file" || { echo "model bench: $file is missing"; exit 1; }
done

# decks with this corner's header and cells
cd "$out"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" .spiceinit
echo 'set num_threads=1' >> .spiceinit
export PDK=ihp-sg13g2
for deck in bias sweeps search; do
    sed -e "s|^\.include header\.spice|.include $header|" \
        -e "s|^\.include cells\.spice|.include $netlist|" \
        -e "s|^\.include stdcells\.spice|.include $stdcells|" \
        -e "s|\$ROOT|$root|g" "$root/benches/model/$deck.sp" > "$deck.sp"
done

simulate() {
    ngspice -b "$1.sp" > "$1.log" 2>&1 || { tail -20 "$1.log"; echo "model bench: ngspice failed on $1.sp"; exit 1; }
    if grep -Eq '^Error|rror on line|timestep too small' "$1.log"; then
        grep -E 'rror|timestep' "$1.log" | head -5
        echo "model bench: ngspice reported an error on $1.sp"
        exit 1
    fi
}

# block sweeps and the model's parameters
simulate bias
test -s vb.spice || { echo "model bench: the bias deck wrote no level"; exit 1; }
simulate sweeps
python3 -m canmatch.model_sweeps --out params.txt

# model on the same words and key
python3 -m canmatch.model_compare case --words words.txt --key-file key.txt
bash "$root/rtl/tb/model_search.sh" params.txt words.txt "$(cat key.txt)" > model.log
cat model.log

# transistor search at the model's code, then the comparison
python3 -m canmatch.model_compare deck --model model.log --out search_case.spice
simulate search
python3 -m canmatch.model_compare figures --model model.log --params params.txt

# CPU time of this script and every tool it ran, for the CI table
python3 -m canmatch.cputime --process bash --children
