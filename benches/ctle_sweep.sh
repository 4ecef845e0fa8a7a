#!/usr/bin/env bash
# ==============================================================================
# ctle_sweep.sh    model training across CTLE codes and corners
# ==============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."

mode=${1:-run}
case "$mode" in run|resume|table) ;; *) echo "usage: ctle_sweep.sh [run|resume|table]" >&2; exit 2 ;; esac
slots=${JOBS:-3}
codes=${CTLE_SWEEP_CODES:-"0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15"}
corners=${CTLE_SWEEP_CORNERS:-"ss tt"}
base_code=${CTLE_SWEEP_BASE:-7}
out=$(realpath -m "${CTLE_SWEEP_OUT:-build/ctle_sweep}")
config=signoff/lane.toml
signoff=${SIGNOFF:-signoff}
model_seed=1            # the lane's training seed
export LRX_ROOT=$PWD
export LRX_MEAS=${LRX_MEAS:-$PWD/build/meas/lrxmeas}
export LRX_MODEL=${LRX_MODEL:-$PWD/build/model/lrxmodel}

fail() { echo "ctle_sweep: $*" >&2; exit 2; }
[[ "$slots" =~ ^[1-9][0-9]*$ ]] || fail "JOBS must be a positive count, not '$slots'"
for code in $codes $base_code; do
    [[ "$code" =~ ^[0-9]+$ ]] && (( code <= 15 )) || fail "'$code' is not a CTLE code (0 to 15)"
done
command -v "$signoff" >/dev/null || fail "$signoff is not on PATH"
[ -x "$LRX_MEAS" ] || fail "no measurement tool at $LRX_MEAS (build it with 'make tools')"
[ -x "$LRX_MODEL" ] || fail "no model at $LRX_MODEL (build it with 'make tools')"

# the folder where a run's bench left train.txt, or nothing
bench_of() { find "$1" -name train.txt -printf '%h\n' -quit 2>/dev/null || true; }
finished() { [ "$(cat "$1/exit" 2>/dev/null)" = 0 ] && [ -n "$(bench_of "$1")" ]; }

# ------------------------------------------------------------------------------
# The whole model bench at the base code
# ------------------------------------------------------------------------------
full_run() {
    local corner=$1 code=$2
    local dir=$out/${corner}_$code status=0 start=$SECONDS
    rm -rf "$dir"
    mkdir -p "$dir"
    echo full >"$dir/kind"
    LRX_CTLE=$code "$signoff" sim "$config" model --corner "$corner" -j 1 --out "$dir/run" \
        >"$dir/sim.txt" 2>&1 || status=$?
    echo "$status" >"$dir/exit"
    echo "$(( SECONDS - start ))" >"$dir/seconds"
    echo "ctle_sweep: $corner code $code, model bench, exit $status ($(( SECONDS - start )) s)"
}

# ------------------------------------------------------------------------------
# Front end and training at another code
# ------------------------------------------------------------------------------
# The slicer runs hold the CTLE at code 15 whatever the register, and the bias
# and kick runs moved by at most 0.1 uV between codes 4, 5 and 7 at ss and tt,
# so all three come from the base run at that corner. The training reports the
# logic's register default as its CTLE code, which the model bench never
# compares with the code that the front end ran at.
front_end_run() {
    local corner=$1 code=$2
    local dir=$out/${corner}_$code base status=0 start=$SECONDS
    base=$(bench_of "$out/${corner}_$base_code")
    rm -rf "$dir"
    mkdir -p "$dir/bench/frontend"
    echo front_end >"$dir/kind"
    (
        set -euo pipefail
        [ -n "$base" ] || { echo "no finished base run at $corner" >&2; exit 1; }
        export LRX_CTLE=$code SIGNOFF_CORNER=$corner SIGNOFF_DIR=$dir/bench
        export SIGNOFF_HEADER=$base/header.spice SIGNOFF_NETLIST=$base/cells.spice
        export SPICE_USERINIT_DIR=$(cd "$base/../../.." && pwd)/spice
        SIGNOFF_VDD=$(awk '$1 == ".param" && $2 ~ /^vdd=/ { sub("vdd=", "", $2); print $2 }' "$SIGNOFF_HEADER")
        [ -n "$SIGNOFF_VDD" ] || { echo "no vdd in $SIGNOFF_HEADER" >&2; exit 1; }
        export SIGNOFF_VDD
        [ -r "$SPICE_USERINIT_DIR/.spiceinit" ] || { echo "no .spiceinit in $SPICE_USERINIT_DIR" >&2; exit 1; }

        # settings lines of the lane, then this code's front end
        head -4 "$base/params.txt" | awk '{ print $1 }' | paste -sd' ' | grep -qx 'corner ui_ps rj_ps_rms dj_ps_pp' ||
            { echo "$base/params.txt does not open with the lane's settings" >&2; exit 1; }
        cd "$dir/bench/frontend"
        bash "$LRX_ROOT/benches/char_frontend.sh" ../frontend.params >../frontend.txt
        cd ..
        for step in slicer bias kick; do cp "$base/$step.params" "$base/$step.txt" .; done
        { head -4 "$base/params.txt"; cat frontend.params slicer.params bias.params kick.params; } >params.txt
        "$LRX_MODEL" train --params params.txt --pulse frontend/pad_pulse.txt --seed $model_seed \
            --trace trace.csv >train.txt 2>train.err
    ) >"$dir/log.txt" 2>&1 || status=$?
    echo "$status" >"$dir/exit"
    echo "$(( SECONDS - start ))" >"$dir/seconds"
    echo "ctle_sweep: $corner code $code, front end and training, exit $status ($(( SECONDS - start )) s)"
}

# ------------------------------------------------------------------------------
# Runs, or the record of earlier ones
# ------------------------------------------------------------------------------
# 'resume' keeps every finished run of an earlier sweep on the same commit and
# runs the rest, 'table' runs nothing.
record() { awk -v k="$1" '$1 == k { $1 = ""; v = substr($0, 2) } END { print v }' "$out/run.txt"; }
if [ "$mode" != run ]; then
    [ -f "$out/run.txt" ] || fail "no sweep in $out"
    commit=$(record commit)
fi
if [ "$mode" = table ]; then
    codes=$(record codes); corners=$(record corners)
else
    here=${LRX_COMMIT:-}
    if [ -z "$here" ]; then
        here=$(git rev-parse --short HEAD) || fail "no commit to name the run by; set LRX_COMMIT"
        [ -z "$(git status --porcelain --untracked-files=no)" ] || here="$here with uncommitted changes"
    fi
    if [ "$mode" = resume ]; then
        [ "$here" = "$commit" ] || fail "the sweep in $out ran on $commit, not on $here"
    else
        commit=$here
        rm -rf "$out"
        mkdir -p "$out"
    fi
    {
        echo "mode $mode"
        echo "config $config"
        echo "commit $commit"
        echo "jobs $slots"
        echo "codes $codes"
        echo "corners $corners"
        echo "base $base_code"
        echo "start $(date -u '+%Y-%m-%d %H:%M UTC')"
    } >>"$out/run.txt"

    for corner in $corners; do
        while (( $(jobs -rp | wc -l) >= slots )); do wait -n || true; done
        finished "$out/${corner}_$base_code" || full_run "$corner" "$base_code" &
    done
    wait
    for code in $codes; do
        for corner in $corners; do
            finished "$out/${corner}_$code" && continue
            while (( $(jobs -rp | wc -l) >= slots )); do wait -n || true; done
            front_end_run "$corner" "$code" &
        done
    done
    wait
    echo "end $(date -u '+%Y-%m-%d %H:%M UTC')" >>"$out/run.txt"
fi

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
# The summer's pulse cursors come from the front end's PRBS7 run with the taps
# off, fitted on the even summer at the phase that suits a two-tap DFE best
# (pulse_ps). That phase need not be where the training samples, so the trained
# codes are the figures to choose by. A run that did not finish its training
# is listed as failed with its exit code, never left out.
figure() {
    [ -r "$2" ] || { echo -; return; }
    awk -v n="$1" -v d="${3:-}" '$1 == n && $2 == "=" { v = $3; found = 1; exit }
        END { if (!found) print "-"; else if (d == "") print v; else printf "%." d "f\n", v }' "$2"
}

table=$out/table.txt
{
    echo "# CTLE sweep of the model bench, commit $commit"
    echo "# pulse: the summer's pulse on the transistor front end (mV), taps off"
    echo "# h1, h2, dlev: codes trained by the logic on the model, h1_mv = |h1| x tap1_mv_per_code"
    echo "# eye: the model's eye at each summer after training (mV, UI)"
    echo "# run: full is the whole model bench, front_end reuses the base run's slicer, bias and kick"
    format='%-6s %4s %-9s %8s %8s %8s %8s %5s %5s %5s %6s %8s %7s %8s %7s %6s %7s %s\n'
    printf "$format" corner ctle run pulse_ps pulse_h0 pulse_h1 pulse_h2 h1 h2 dlev h1_mv eye_even width_e eye_odd width_o errors wake_us status
    for corner in $corners; do
        for code in $(printf '%s\n' $codes | sort -n); do
            dir=$out/${corner}_$code
            status="failed (exit $(cat "$dir/exit" 2>/dev/null || echo none))"
            kind=$(cat "$dir/kind" 2>/dev/null || { [ -d "$dir/run" ] && echo full; } || echo none)
            bench=$(bench_of "$dir")
            if [ -z "$bench" ]; then
                printf "$format" "$corner" "$code" "$kind" - - - - - - - - - - - - - - "$status"
                continue
            fi
            train=$bench/train.txt
            pulse=$bench/frontend/check_pulse.txt
            h1=$(figure h1_code "$train")
            per_code=$(figure tap1_mv_per_code "$bench/frontend.txt")
            h1_mv=$(awk -v c="$h1" -v m="$per_code" 'BEGIN { if (c == "-" || m == "-") print "-"; else { v = c * m; printf "%.1f", (v < 0) ? -v : v + 0 } }')
            [ "$(cat "$dir/exit" 2>/dev/null)" = 0 ] && [ "$(figure error_free_after_train "$train")" = 1 ] && status=ok
            printf "$format" "$corner" "$code" "$kind" \
                "$(figure tau_ps "$pulse" 0)" "$(figure h0_mv "$pulse" 1)" "$(figure h1_mv "$pulse" 1)" "$(figure h2_mv "$pulse" 1)" \
                "$h1" "$(figure h2_code "$train")" "$(figure dlev_code "$train")" "$h1_mv" \
                "$(figure eye_height_even_mv "$train" 1)" "$(figure eye_width_even_ui "$train" 3)" \
                "$(figure eye_height_odd_mv "$train" 1)" "$(figure eye_width_odd_ui "$train" 3)" \
                "$(figure errors_after_train "$train")" "$(figure wake_us "$train" 3)" "$status"
        done
    done
} >"$table"
cat "$table"
