#!/usr/bin/env bash
# Short benches at every crossing corner, each run in a folder of its own
set -uo pipefail
cd "$(dirname "$0")/.."
out=build/crossings
rm -rf "$out"
mkdir -p "$out"
corners=$(sed -n 's/^name = "\(x_[^"]*\)"/\1/p' crossings/crossings.toml)
[ -n "$corners" ] || { echo "no crossing corners in crossings/crossings.toml"; exit 1; }

run_bench() {
    local bench=$1
    mkdir -p "$out/$bench"
    for corner in $corners; do
        signoff sim crossings/crossings.toml "$bench" --corner "$corner" --samples 0 -j 2 --out "$out/$bench/$corner" \
            > "$out/$bench/$corner.log" 2>&1
        cp "$out/$bench/$corner/spec/table.md" "$out/$bench/$corner.md" 2>/dev/null \
            || echo "no table" > "$out/$bench/$corner.md"
    done
}

for bench in pulse leakage startup injection por; do
    run_bench "$bench" &
done
wait
python3 crossings/report.py "$out"
