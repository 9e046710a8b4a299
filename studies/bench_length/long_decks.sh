#!/usr/bin/env bash
# Run the decks of a4ef11e, before the benches were shortened, on this checkout's schematic.
#   studies/bench_length/long_decks.sh WORK BENCH CORNER [BENCH CORNER ...]
# WORK becomes a clone at a4ef11e that holds this checkout's xschem/, design/ and netlist, so
# only the decks and their post scripts are the old ones. Run `make` here first.
set -euo pipefail
if [ $# -lt 3 ] || [ $(( ($# - 1) % 2 )) -ne 0 ]; then
    echo "usage: $0 WORK BENCH CORNER [BENCH CORNER ...]" >&2
    exit 2
fi
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$1; shift
netlist="$root/build/xschem/quench_osc.spice"
[ -f "$netlist" ] || { echo "$0: no $netlist; run make first" >&2; exit 1; }

if [ ! -d "$work/.git" ]; then
    git clone -q "$root" "$work"
    git -C "$work" checkout -q a4ef11e
    git -C "$root" archive HEAD xschem design | tar -x -C "$work"
    mkdir -p "$work/build/xschem"
    cp "$netlist" "$work/build/xschem/"
fi

# signoff sim empties its bench's folder, so each run's folder is kept under its corner
cd "$work"
while [ $# -gt 0 ]; do
    bench=$1; corner=$2; shift 2
    signoff sim signoff/quench_osc.toml "$bench" --corner "$corner" --schematic > "sim-$bench-$corner.out" 2>&1
    rm -rf "kept/$bench-$corner"
    mkdir -p kept
    cp -a "build/signoff/quench_osc.sim.$bench" "kept/$bench-$corner"
    grep "^row" "sim-$bench-$corner.out"
done
