#!/usr/bin/env bash
# ==============================================================================
# margin_runs.sh    model bathtub and sensitivity at every corner
# ==============================================================================
# usage: margin_runs.sh SIGNOFF_SPEC_DIR OUT_DIR BITS MODEL
set -euo pipefail

run_dir=${1:?usage: margin_runs.sh SPEC_DIR OUT_DIR BITS MODEL}
out_dir=${2:?}
bits=${3:?}
model=${4:?}
[ -x "$model" ] || { echo "margin_runs: no model at $model" >&2; exit 1; }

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
    common=(--params "$run/params.txt" --pulse "$run/frontend/pad_pulse.txt" --seed 1)

    "$model" bathtub "${common[@]}" --codes "$codes" --bits "$bits" --out "$out/bathtub.csv" >"$out/bathtub.txt"
    "$model" bathtub "${common[@]}" --codes "$codes" --bits 2000 --noise off --jitter off \
        --out "$out/bathtub_noise_free.csv" >"$out/bathtub_noise_free.txt"
    "$model" sensitivity "${common[@]}" --bits "$bits" >"$out/sensitivity.txt"
done
