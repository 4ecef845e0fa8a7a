#!/usr/bin/env bash
# ==============================================================================
# logic.sh    RTL checks and the logic's loops around the model
# ==============================================================================
set -euo pipefail

LRX_ROOT=$(pwd)
LRX_STEP=logic
source "$LRX_ROOT/benches/lrx_lib.sh"
: "${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"
model=${LRX_MODEL:-$LRX_ROOT/build/model/lrxmodel}
[ -x "$model" ] || fail "no model at $model (build it with 'make tools')"

# ------------------------------------------------------------------------------
# Lint, synthesis, reset test and RTL cases
# ------------------------------------------------------------------------------
mkdir -p "$SIGNOFF_DIR/rtl"
bash "$LRX_ROOT/tests/logic/rtl_checks.sh" "$SIGNOFF_DIR/rtl" >"$SIGNOFF_DIR/rtl.txt" ||
    { tail -20 "$SIGNOFF_DIR/rtl.txt" >&2; fail "the RTL checks could not run"; }

# ------------------------------------------------------------------------------
# Training cases on synthetic front ends
# ------------------------------------------------------------------------------
"$model" logic --cases "$LRX_ROOT/tests/cases/logic" >"$SIGNOFF_DIR/cases.txt" 2>"$SIGNOFF_DIR/cases.err" ||
    { cat "$SIGNOFF_DIR/cases.err" >&2; fail "the training cases could not run"; }

rtl_failures=$(value failures "$SIGNOFF_DIR/rtl.txt")
case_failures=$(value failures "$SIGNOFF_DIR/cases.txt")
model_cases=$(grep -c '^case ' "$SIGNOFF_DIR/cases.txt" || true)
[ "$model_cases" -gt 0 ] || fail "the training cases listed no case"
grep ' = ' "$SIGNOFF_DIR/rtl.txt" | grep -v -E '^(failures|cases) =' || true

# trained and optimum h1 of the compression case, with their eyes
compression=$(grep '^case compression_h1 ' "$SIGNOFF_DIR/cases.txt") || fail "the compression case printed no line"
for figure in h1 h1_optimum eye_trained_mv eye_optimum_mv; do
    found=$(echo "$compression" | tr ' ' '\n' | awk -F= -v n=$figure '$1 == n { print $2 }')
    [ -n "$found" ] || fail "the compression case printed no $figure"
    echo "compression_$figure = $found"
done
children_cpu_s cpu_s
grep -E '^case .* (MISS|FAIL)' "$SIGNOFF_DIR/rtl.txt" "$SIGNOFF_DIR/cases.txt" >&2 || true
cat <<FIGURES
rtl_cases = $(value cases "$SIGNOFF_DIR/rtl.txt")
model_cases = $model_cases
rtl_failures = $rtl_failures
case_failures = $case_failures
listed_misses = $(value listed_misses "$SIGNOFF_DIR/cases.txt")
failures = $(( rtl_failures + case_failures ))
cpu_s = $cpu_s
FIGURES
