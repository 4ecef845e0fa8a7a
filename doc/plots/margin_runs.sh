#!/usr/bin/env bash
# ==============================================================================
# margin_runs.sh    model eyes and sensitivity at every corner
# ==============================================================================
# usage: margin_runs.sh SIGNOFF_SPEC_DIR OUT_DIR BITS MODEL
set -euo pipefail

run_dir=${1:?usage: margin_runs.sh SPEC_DIR OUT_DIR BITS MODEL}
out_dir=${2:?}
bits=${3:?}
model=${4:?}
[ -x "$model" ] || { echo "margin_runs: no model at $model" >&2; exit 1; }

probabilities="1e-6 1e-9 1e-12"

for corner in tt ss ff; do
    run=$run_dir/model/$corner
    out=$out_dir/$corner
    [ -f "$run/train.txt" ] || { echo "margin_runs: no training at $run" >&2; exit 1; }
    mkdir -p "$out"

    # trained codes in the order of --codes
    codes=$(awk '$2 == "=" { v[$1] = $3 }
        END { n = split("h1_code h2_code dlev_code trim_de trim_do trim_ee trim_eo", k, " ")
              for (i = 1; i <= n; i++) { if (!(k[i] in v)) exit 1; printf "%s%s", (i > 1 ? "," : ""), v[k[i]] } }' \
        "$run/train.txt") || { echo "margin_runs: trained codes missing in $run/train.txt" >&2; exit 1; }
    phase=$(awk '$1 == "sample_phase_ps" && $2 == "=" { print $3; found = 1 } END { exit !found }' "$run/train.txt") ||
        { echo "margin_runs: no sample_phase_ps in $run/train.txt" >&2; exit 1; }
    ui=$(awk '$1 == "ui_ps" { print $2; found = 1 } END { exit !found }' "$run/params.txt") ||
        { echo "margin_runs: no ui_ps in $run/params.txt" >&2; exit 1; }
    printf 'sample_phase_ps = %s\nui_ps = %s\ncodes = %s\n' "$phase" "$ui" "$codes" >"$out/trained.txt"
    common=(--params "$run/params.txt" --pulse "$run/frontend/pad_pulse.txt")

    # statistical eye at the trained instant, one bathtub a probability
    for probability in $probabilities; do
        "$model" stateye "${common[@]}" --codes "$codes" --phase-ps "$phase" --probability "$probability" \
            --out "$out/stat_eye_$probability.csv" >"$out/stat_eye_$probability.txt"
    done

    # simulated PRBS7 bathtub and sensitivity
    "$model" bathtub "${common[@]}" --seed 1 --codes "$codes" --bits "$bits" --out "$out/bathtub.csv" \
        >"$out/bathtub.txt"
    "$model" sensitivity "${common[@]}" --seed 1 --bits "$bits" >"$out/sensitivity.txt"
done
