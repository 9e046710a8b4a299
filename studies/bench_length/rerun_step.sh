#!/usr/bin/env bash
# Rerun one corner of a sign-off bench with another transient step, then its post script.
#   studies/bench_length/rerun_step.sh RUN BENCH CORNER STEP OUT
# RUN is a sign-off run folder (build/signoff/quench_osc), STEP an ngspice time such as 1n.
# Every "tran" line of the run's deck with a step in ns takes the new step; nothing else changes.
set -euo pipefail
if [ $# -ne 5 ]; then
    echo "usage: $0 RUN BENCH CORNER STEP OUT" >&2
    exit 2
fi
run=$(realpath "$1"); bench=$2; corner=$3; step=$4; out=$5
root=$(cd "$(dirname "$0")/../.." && pwd)
source_folder="$run/spec/$bench/$corner"
for file in run.sp cells.spice post.log.cmd; do
    [ -f "$source_folder/$file" ] || { echo "$0: no $source_folder/$file" >&2; exit 1; }
done
[ -f "$run/spice/.spiceinit" ] || { echo "$0: no $run/spice/.spiceinit" >&2; exit 1; }

# sign-off's own settings (one thread, its digits and compatibility mode) come with .spiceinit
mkdir -p "$out"
out=$(realpath "$out")
cp "$source_folder/run.sp" "$source_folder/cells.spice" "$run/spice/.spiceinit" "$out/"
sed -i -E "s/^(\s*tran) [0-9.]+n /\1 $step /" "$out/run.sp"
if ! grep -Eq "^\s*tran $step " "$out/run.sp"; then
    echo "$0: $bench's deck has no tran line with a step in ns" >&2
    exit 1
fi

# the process, supply and temperature that the deck runs at, for the post script (a row's `at`
# can move the supply away from the corner's)
process=$(sed -n '1s/^\* run at \([a-z]*\), .*/\1/p' "$out/run.sp")
vdd=$(sed -n 's/^\.param vdd=\([0-9.]*\)$/\1/p' "$out/run.sp" | head -n 1)
temp=$(sed -n 's/^\.temp \([0-9.-]*\)$/\1/p' "$out/run.sp" | head -n 1)
if [ -z "$process" ] || [ -z "$vdd" ] || [ -z "$temp" ]; then
    echo "$0: $source_folder/run.sp does not give its process, .param vdd and .temp" >&2
    exit 1
fi

cd "$out"
start=$(date +%s.%N)
ngspice -b run.sp > run.log 2>&1 || { echo "$0: ngspice failed, see $out/run.log" >&2; exit 1; }
echo "ngspice $(echo "$(date +%s.%N) - $start" | bc) s" > seconds.txt

# the post script, as sign-off starts it
post=$(sed -n "s/.*bash -e -o pipefail -c '\(.*\)'$/\1/p" "$source_folder/post.log.cmd")
[ -n "$post" ] || { echo "$0: no post command in $source_folder/post.log.cmd" >&2; exit 1; }
cd "$root"
SIGNOFF_DIR=$out SIGNOFF_CORNER=$corner SIGNOFF_PROCESS=$process SIGNOFF_VDD=$vdd SIGNOFF_TEMP=$temp SIGNOFF_SEED=1 \
    bash -e -o pipefail -c "$post" > "$out/post.log" 2>&1 || { echo "$0: post script failed, see $out/post.log" >&2; exit 1; }
cat "$out/post.log"
