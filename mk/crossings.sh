#!/usr/bin/env bash
# Shortest bench of each block at the corner crossings, four runs at a time, one folder a run
set -uo pipefail
cd "$(dirname "$0")/.."

config=mk/crossings.toml
out=build/crossings
corners=${CROSSING_CORNERS:-"ss_hot_low ff_hot_low ff_cold_high ss_cold_bcs ff_hot_wcs"}
jobs=${CROSSING_JOBS:-4}

# run name, bench, extra arguments; the longest first so that the slots stay full
runs=(
    "startup_ramp_10ms startup --at ramp=10m"
    "startup_ramp_1ms startup --at ramp=1m"
    "startup startup"
    "model model"
    "ripple ripple"
    "psrr psrr"
    "rate_switch rate_switch"
    "offset offset"
    "stability_rate0 stability --at rate=0"
    "stability_rate1 stability --at rate=1"
    "presel presel"
)

run_one() {
    local corner=$1 name=$2 bench=$3
    shift 3
    local folder=$out/$corner/$name
    mkdir -p "$out/$corner"
    signoff sim "$config" "$bench" --corner "$corner" --samples 0 -j 1 --out "$folder" "$@" \
        > "$folder.log" 2>&1
    echo $? > "$folder.rc"
    times > "$folder.cpu"
}
export -f run_one
export config out

rm -rf "$out"
mkdir -p "$out"
for run in "${runs[@]}"; do
    for corner in $corners; do
        echo "$corner $run"
    done
done | xargs -P "$jobs" -L 1 bash -c 'run_one "$@"' run_one

# figures of every run, failures too
failed=0
echo "== crossings ($config)"
for run in "${runs[@]}"; do
    name=${run%% *}
    for corner in $corners; do
        folder=$out/$corner/$name
        status=$(cat "$folder.rc" 2>/dev/null || echo missing)
        minutes=$(awk -f scripts/cpu_minutes.awk "$folder.cpu" 2>/dev/null | sed 's/.* = //')
        echo "-- $name at $corner: exit $status, ${minutes:-?} CPU minutes"
        grep -v '^Not a sign-off' "$folder.log" || true
        [ "$status" = 0 ] || failed=$((failed + 1))
    done
done

times > "$out/all.cpu"
awk -v name=crossings_cpu_minutes -f scripts/cpu_minutes.awk "$out/all.cpu" || failed=$((failed + 1))
if [ "$failed" -gt 0 ]; then
    echo "crossings: $failed runs failed" >&2
    exit 1
fi
