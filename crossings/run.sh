#!/usr/bin/env bash
# Short benches and linearity at every crossing corner, each run in a folder of its own
set -uo pipefail
cd "$(dirname "$0")/.."
out=build/crossings
rm -rf "$out"
mkdir -p "$out"
corners=$(sed -n 's/^name = "\(x_[^"]*\)"/\1/p' crossings/crossings.toml)
[ -n "$corners" ] || { echo "no crossing corners in crossings/crossings.toml"; exit 1; }

# one corner of one bench in its own run folder, so corners can run side by side
run_corner() {
    local bench=$1 corner=$2
    signoff sim crossings/crossings.toml "$bench" --corner "$corner" --samples 0 -j 1 --out "$out/$bench/$corner" \
        > "$out/$bench/$corner.log" 2>&1
    cp "$out/$bench/$corner/spec/table.md" "$out/$bench/$corner.md" 2>/dev/null \
        || echo "no table" > "$out/$bench/$corner.md"
}
export -f run_corner
export out

# longest benches first, eight runs at a time
jobs=${CROSSINGS_JOBS:-8}
for bench in linearity startup por injection leakage pulse; do
    mkdir -p "$out/$bench"
    for corner in $corners; do echo "$bench $corner"; done
done | xargs -P "$jobs" -n 2 bash -c 'run_corner "$0" "$1"'
python3 crossings/report.py "$out"
