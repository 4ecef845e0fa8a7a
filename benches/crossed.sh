#!/usr/bin/env bash
# ==============================================================================
# crossed.sh    block benches at the crossed corners, then the lane
# ==============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."

slots=${JOBS:-4}
benches=${CROSSED_BENCHES:-"model start clock dcsweep peaking rl lane"}
corners=${CROSSED_CORNERS:-"ss_cold ff_hot_low ss_fast_rc ff_slow_rc"}
config=benches/crossed.toml
out=build/crossed
signoff=${SIGNOFF:-signoff}
python=${PYTHON:-python3}

[[ "$slots" =~ ^[1-9][0-9]*$ ]] || { echo "crossed: JOBS must be a positive count, not '$slots'" >&2; exit 2; }
command -v "$signoff" >/dev/null || { echo "crossed: $signoff is not on PATH" >&2; exit 2; }
"$signoff" validate "$config" >/dev/null || { echo "crossed: $config is not valid" >&2; exit 2; }

# ------------------------------------------------------------------------------
# Run record
# ------------------------------------------------------------------------------
commit=${LRX_COMMIT:-}
if [ -z "$commit" ]; then
    commit=$(git rev-parse --short HEAD) || { echo "crossed: no commit to name the run by; set LRX_COMMIT" >&2; exit 2; }
    [ -z "$(git status --porcelain --untracked-files=no)" ] || commit="$commit with uncommitted changes"
fi

settings="JOBS=$slots${CROSSED_BENCHES:+ CROSSED_BENCHES=\"$benches\"}${CROSSED_CORNERS:+ CROSSED_CORNERS=\"$corners\"}"
if [ -n "${MAKELEVEL:-}" ]; then launcher="make crossed $settings"; else launcher="$settings bash $0"; fi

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
# One bench at one crossing
# ------------------------------------------------------------------------------
run_one() {
    local bench=$1 corner=$2
    local dir=$out/$bench.$corner status=0
    mkdir -p "$dir"
    TIMEFORMAT='%U %S %R'
    { time "$signoff" sim "$config" "$bench" --corner "$corner" --out "$dir/run" \
        >"$dir/sim.txt" 2>&1 || status=$?; } 2>"$dir/time.txt"
    echo "$status" >"$dir/exit"
    echo "crossed: $bench $corner exit $status ($(cut -d' ' -f3 "$dir/time.txt") s)"
}

# ------------------------------------------------------------------------------
# Block benches at every crossing, longest first
# ------------------------------------------------------------------------------
for bench in $benches; do
    [ "$bench" = lane ] && continue
    for corner in $corners; do
        while (( $(jobs -rp | wc -l) >= slots )); do wait -n || true; done
        run_one "$bench" "$corner" &
    done
done
wait

# ------------------------------------------------------------------------------
# Lane at the worst crossing
# ------------------------------------------------------------------------------
# The worst crossing is the one where the model, trained on that crossing's
# block runs, gives the smallest eye at a 1e-12 estimate. With no model runs
# there is nothing to choose by, and the lane is recorded as not run.
if [[ " $benches " == *" lane "* ]]; then
    if worst=$("$python" doc/plots/wire_table.py worst "$out" 2>"$out/worst.err"); then
        echo "lane_corner $worst" >>"$out/run.txt"
        run_one lane "$worst"
    else
        echo "lane_not_run $(tr '\n' ' ' <"$out/worst.err")" >>"$out/run.txt"
        cat "$out/worst.err" >&2
    fi
fi

echo "end $(date -u '+%Y-%m-%d %H:%M UTC')" >>"$out/run.txt"
echo "end_s $(date +%s)" >>"$out/run.txt"

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
"$python" doc/plots/wire_table.py crossed "$out" doc/crossed_corners.rst
