#!/usr/bin/env bash
# Usage: reports/warm_run.sh [FOLDER]
#
# Times three commands on the shipped plan, one after the other, on two cores with two ngspice workers: a cold
# `caswing sweep` on an empty build folder and cache, a first `caswing run` that makes the rest, and a warm
# `caswing run`. The bound is a warm run in at most half the wall time of the cold sweep.
set -euo pipefail
cd "$(dirname "$0")/.."

folder="${1:-$(mktemp -d)}"
build="$folder/build"
if [ -e "$build" ]; then
    echo "warm_run: $build exists, and the cold sweep needs an empty build folder and cache" >&2
    exit 1
fi
mkdir -p "$folder"

# Each step's output goes to its own log, and its wall time to the table.
seconds() {
    local name=$1
    shift
    local started ended
    started=$(date +%s%N)
    taskset -c 0,1 .venv/bin/caswing "$@" --build "$build" --jobs 2 > "$folder/$name.log" 2>&1
    ended=$(date +%s%N)
    awk -v ns=$((ended - started)) 'BEGIN { printf "%.2f", ns / 1e9 }'
}

cold=$(seconds cold_sweep sweep)
first=$(seconds first_run run)
warm=$(seconds warm_run run)
ratio=$(awk -v warm="$warm" -v cold="$cold" 'BEGIN { printf "%.3f", warm / cold }')

echo "| step | command | wall time (s) | ngspice runs and cache hits |"
echo "|---|---|---|---|"
for step in "cold sweep:caswing sweep:$cold:cold_sweep" "first run:caswing run:$first:first_run" \
            "warm run:caswing run:$warm:warm_run"; do
    IFS=: read -r name command time log <<< "$step"
    echo "| $name | \`$command --jobs 2\` | $time | $(grep '^ngspice runs' "$folder/$log.log" | tail -n 1) |"
done
echo
echo "warm run / cold sweep = $ratio (bound 0.5)"
echo "logs: $folder"
awk -v ratio="$ratio" 'BEGIN { exit !(ratio <= 0.5) }' || { echo "warm_run: past the bound" >&2; exit 1; }
