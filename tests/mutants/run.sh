#!/usr/bin/env bash
# ==============================================================================
# run.sh    logic bench cases on each mutant of the training logic
# ==============================================================================
# Usage: tests/mutants/run.sh [PATCH ...]   (every tests/mutants/*.patch unless given)
# Patches go to copies under $BUILD/mutants, never to the working tree. A
# mutant that one of its own "Caught by:" cases lets through ends the script
# non-zero.
set -uo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
cd "$root"
build=${BUILD:-build}
jobs=${JOBS:-2}
scratch=$root/$build/mutants

fail() { echo "mutants: $*" >&2; exit 1; }

for tool in cmake patch verilator yosys iverilog vvp; do
    command -v "$tool" >/dev/null || fail "$tool is not installed"
done

if [ $# -gt 0 ]; then patches=("$@"); else patches=(tests/mutants/*.patch); fi
[ -f "${patches[0]}" ] || fail "no patches in tests/mutants"

# ------------------------------------------------------------------------------
# One mutant
# ------------------------------------------------------------------------------
# The unpatched copy runs first, under the name 'none', and must pass every case.
copied=(rtl model meas tests/logic tests/cases/logic)
escaped=0

run_one() {
    local name=$1 patch=$2 work=$scratch/$1
    local tree=$work/tree
    rm -rf "$work"; mkdir -p "$tree"
    tar -cf - "${copied[@]}" | tar -xf - -C "$tree" || fail "$name: copy failed"
    if [ -n "$patch" ]; then
        patch -d "$tree" -p1 --quiet --no-backup-if-mismatch <"$root/$patch" >"$work/patch.log" 2>&1 ||
            { cat "$work/patch.log" >&2; fail "$name: the patch does not apply"; }
    fi

    { cmake -S "$tree/model" -B "$work/model" -DCMAKE_BUILD_TYPE=Release &&
      cmake --build "$work/model" -j"$jobs" --target lrxmodel; } >"$work/build.log" 2>&1 ||
        { tail -20 "$work/build.log" >&2; fail "$name: the model did not build"; }

    local rtl_status=0 model_status=0
    bash "$tree/tests/logic/rtl_checks.sh" "$work/rtl" >"$work/rtl.txt" 2>"$work/rtl.err" || rtl_status=$?
    "$work/model/lrxmodel" logic --cases "$tree/tests/cases/logic" >"$work/cases.txt" 2>"$work/cases.err" ||
        model_status=$?

    local rtl_cases model_cases rtl_failed model_failed
    rtl_cases=$(grep -c '^case ' "$work/rtl.txt")
    model_cases=$(grep -c '^case ' "$work/cases.txt")
    rtl_failed=$(awk '$1 == "case" && $3 == "FAIL" { printf " rtl:%s", $2 }' "$work/rtl.txt")
    model_failed=$(awk '$1 == "case" && $3 == "MISS" { printf " model:%s", $2 }' "$work/cases.txt")
    local failed="$rtl_failed$model_failed"

    printf 'mutant %s: %d RTL and %d model cases, failed:%s\n' "$name" "$rtl_cases" "$model_cases" \
        "${failed:- none}"
    if [ "$rtl_status" -ne 0 ]; then
        printf '    RTL checks stopped: %s\n' "$(tail -1 "$work/rtl.err")"
    fi
    if [ "$model_status" -ne 0 ]; then
        printf '    model cases stopped: %s\n' "$(tail -1 "$work/cases.err")"
    fi

    if [ -z "$patch" ]; then
        [ "$rtl_status" -eq 0 ] && [ "$model_status" -eq 0 ] && [ -z "$failed" ] &&
            [ "$rtl_cases" -gt 0 ] && [ "$model_cases" -gt 0 ] || fail "the unpatched copy does not pass"
        return
    fi
    [ "$rtl_cases" -gt 0 ] && [ "$model_cases" -gt 0 ] || { escaped=$((escaped + 1)); return; }

    local guards guard
    guards=$(sed -n 's/^Caught by: //p' "$root/$patch")
    [ -n "$guards" ] || fail "$patch names no case in a 'Caught by:' line"
    for guard in $guards; do
        case " $failed " in
            *" $guard "*) ;;
            *) printf '    %s did not fail\n' "$guard"; escaped=$((escaped + 1)) ;;
        esac
    done
}

# ------------------------------------------------------------------------------
# Every mutant
# ------------------------------------------------------------------------------
echo "tree: $(git rev-parse --short HEAD)$(git diff --quiet -- "${copied[@]}" || echo ' with local changes')"
run_one none ""
for patch in "${patches[@]}"; do
    patch=${patch#"$root"/}
    [ -f "$patch" ] || fail "no patch $patch"
    head -1 "$patch" | grep -q '^Deliberate test bug' || fail "$patch does not begin as a deliberate test bug"
    run_one "$(basename "$patch" .patch)" "$patch"
done
echo "escaped = $escaped"
[ "$escaped" -eq 0 ]
