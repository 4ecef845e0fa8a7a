#!/usr/bin/env bash
# ==============================================================================
# rtl_checks.sh    lint, synthesis and Icarus benches of the logic
# ==============================================================================
# Prints lint_warnings, latches, failures and unknown_outputs. A missing tool,
# a tool that fails to run, a lint warning, a latch, a wrong reset value or a
# figure that cannot be read ends the script with a non-zero exit.
set -uo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
out=${1:-$root/${BUILD:-build}/logic}
cd "$root"

fail() { echo "rtl_checks: $*" >&2; exit 1; }

for tool in verilator yosys iverilog vvp timeout; do
    command -v "$tool" >/dev/null || fail "$tool is not installed"
done

sources=(rtl/lrx_des.sv rtl/lrx_seq.sv rtl/lrx_cal.sv rtl/lrx_lms.sv
         rtl/lrx_prbs.sv rtl/lrx_regs.sv rtl/lrx_top.sv)
for file in "${sources[@]}" tests/logic/rtl_tb.sv tests/logic/reset_tb.sv; do
    [ -f "$file" ] || fail "$file is missing"
done
rm -rf "$out"; mkdir -p "$out"

# ------------------------------------------------------------------------------
# Lint
# ------------------------------------------------------------------------------
verilator --lint-only -Wall -Wno-fatal --top-module lrx_top "${sources[@]}" \
    >"$out/lint.log" 2>&1 || { cat "$out/lint.log" >&2; fail "verilator lint failed"; }
grep -q "V e r i l a t i o n   R e p o r t" "$out/lint.log" || fail "verilator printed no report"
lint_warnings=$(grep -c '^%Warning' "$out/lint.log")
grep '^%Warning' "$out/lint.log" >&2

# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------
yosys -l "$out/synth.log" -p "read_slang ${sources[*]}; synth -top lrx_top; tee -o $out/stat.txt stat" \
    >/dev/null 2>&1 || { tail -20 "$out/synth.log" >&2; fail "yosys synthesis failed"; }
grep -q "Number of cells\|cells$" "$out/stat.txt" || fail "yosys wrote no cell statistics"
latch_cells=$(awk 'tolower($2) ~ /latch/ { n += $1 } END { print n + 0 }' "$out/stat.txt")
latch_warnings=$(grep -ci 'latch inferred\|warning.*latch' "$out/synth.log")
latches=$((latch_cells + latch_warnings))
grep -i 'latch inferred\|warning.*latch' "$out/synth.log" >&2

# ------------------------------------------------------------------------------
# Icarus benches
# ------------------------------------------------------------------------------
run_bench() {
    local name=$1
    iverilog -g2012 -o "$out/$name.vvp" -s "$name" "tests/logic/$name.sv" "${sources[@]}" \
        >"$out/$name.build.log" 2>&1 || { cat "$out/$name.build.log" >&2; fail "iverilog failed on $name"; }
    timeout 600 vvp -n "$out/$name.vvp" >"$out/$name.log" 2>&1 ||
        { tail -20 "$out/$name.log" >&2; fail "$name did not run to its end"; }
}

figure() {
    local value
    value=$(sed -n "s/^$1 = \([0-9][0-9]*\)$/\1/p" "$2")
    [ "$(printf '%s\n' "$value" | grep -c .)" = 1 ] || fail "no single '$1' line in $2"
    printf '%s\n' "$value"
}

run_bench rtl_tb
run_bench reset_tb
grep '^case\|^    miss' "$out/rtl_tb.log"
failures=$(figure failures "$out/rtl_tb.log")
cases=$(grep -c '^case ' "$out/rtl_tb.log")
[ "$cases" -gt 0 ] || fail "rtl_tb ran no case"
unknown_outputs=$(figure unknown_outputs "$out/reset_tb.log")
wrong_reset_values=$(figure wrong_reset_values "$out/reset_tb.log")
grep '^unknown output\|^wrong reset' "$out/reset_tb.log" >&2

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
echo "cases = $cases"
echo "lint_warnings = $lint_warnings"
echo "latches = $latches"
echo "wrong_reset_values = $wrong_reset_values"
echo "failures = $failures"
echo "unknown_outputs = $unknown_outputs"

[ "$lint_warnings" -eq 0 ] || fail "$lint_warnings lint warnings"
[ "$latches" -eq 0 ] || fail "$latches latches"
[ "$wrong_reset_values" -eq 0 ] || fail "$wrong_reset_values wrong reset values"
exit 0
