#!/usr/bin/env bash
# ==============================================================================
# wire_report.sh    every margin with single and doubled wire loads
# ==============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."

slots=${JOBS:-4}
benches=${WIRE_BENCHES:-"lane offset clock model dcsweep peaking rl"}
corners=${WIRE_CORNERS:-"tt ss ff"}
config=signoff/lane.toml
out=build/wire
signoff=${SIGNOFF:-signoff}
python=${PYTHON:-python3}

[[ "$slots" =~ ^[1-9][0-9]*$ ]] || { echo "wire_report: JOBS must be a positive count, not '$slots'" >&2; exit 2; }
command -v "$signoff" >/dev/null || { echo "wire_report: $signoff is not on PATH" >&2; exit 2; }

# ------------------------------------------------------------------------------
# Run record
# ------------------------------------------------------------------------------
commit=${LRX_COMMIT:-}
if [ -z "$commit" ]; then
    commit=$(git rev-parse --short HEAD) || { echo "wire_report: no commit to name the run by; set LRX_COMMIT" >&2; exit 2; }
    [ -z "$(git status --porcelain --untracked-files=no)" ] || commit="$commit with uncommitted changes"
fi

settings="JOBS=$slots${WIRE_BENCHES:+ WIRE_BENCHES=\"$benches\"}${WIRE_CORNERS:+ WIRE_CORNERS=\"$corners\"}"
if [ -n "${MAKELEVEL:-}" ]; then launcher="make wire-report $settings"; else launcher="$settings bash $0"; fi

rm -rf "$out"
mkdir -p "$out"
{
    echo "command $launcher"
    echo "config $config"
    echo "commit $commit"
    echo "jobs $slots"
    echo "benches $benches"
    echo "corners $corners"
    echo "start $(date -u '+%Y-%m-%d %H:%M UTC')"
    echo "start_s $(date +%s)"
} >"$out/run.txt"

# ------------------------------------------------------------------------------
# One bench at one corner and wire load
# ------------------------------------------------------------------------------
# The sign-off tool wants a fresh --out folder, so its files go one level
# down and the run's own record sits beside them.
run_one() {
    local bench=$1 corner=$2 wire=$3
    local dir=$out/$bench.$corner.wire$wire status=0
    local at=()
    [ "$wire" = 1 ] || at=(--at "wire=$wire")
    mkdir -p "$dir"
    TIMEFORMAT='%U %S %R'
    { time "$signoff" sim "$config" "$bench" --corner "$corner" "${at[@]}" --out "$dir/run" \
        >"$dir/sim.txt" 2>&1 || status=$?; } 2>"$dir/time.txt"
    echo "$status" >"$dir/exit"
    echo "wire_report: $bench $corner wire=$wire exit $status ($(cut -d' ' -f3 "$dir/time.txt") s)"
}

# ------------------------------------------------------------------------------
# Runs, longest benches first
# ------------------------------------------------------------------------------
for bench in $benches; do
    for corner in $corners; do
        for wire in 1 2; do
            while (( $(jobs -rp | wc -l) >= slots )); do wait -n || true; done
            run_one "$bench" "$corner" "$wire" &
        done
    done
done
wait

echo "end $(date -u '+%Y-%m-%d %H:%M UTC')" >>"$out/run.txt"
echo "end_s $(date +%s)" >>"$out/run.txt"

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
"$python" doc/plots/wire_table.py wire "$out" doc/wire_loads.rst
