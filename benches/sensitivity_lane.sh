#!/usr/bin/env bash
# ==============================================================================
# sensitivity_lane.sh    transistor lane at the model's sensitivity swing
# ==============================================================================
# usage: sensitivity_lane.sh LANE_RUN OUT
# LANE_RUN is a run folder of the lane bench at one corner, OUT a new folder.
# The model finds the smallest swing it carries error-free over a million
# bits and the codes it trains there; the whole transistor slice then runs
# PRBS7 at that swing with those codes and the trims of the lane's training.
set -euo pipefail

run=${1:?usage: sensitivity_lane.sh LANE_RUN OUT}
out=${2:?usage: sensitivity_lane.sh LANE_RUN OUT}
LRX_ROOT=$(pwd)
LRX_STEP=sensitivity_lane
source "$LRX_ROOT/benches/lrx_lib.sh"
model=${LRX_MODEL:-$LRX_ROOT/build/model/lrxmodel}
[ -x "$model" ] || fail "no model at $model (build it with 'make tools')"
for file in params.txt frontend/pad_pulse.txt train.txt slicer.txt header.spice cells.spice; do
    [ -f "$run/$file" ] || fail "$run holds no $file"
done
full_swing=0.225               # lane_slice.sh's default, volts per side
bits=1000000
: "${PDK_ROOT:?PDK_ROOT is not set}"
mkdir -p "$out/slice"
out=$(cd "$out" && pwd)
printf 'set num_threads=1\nosdi %s\n' "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi" >"$out/slice/.spiceinit"
run=$(cd "$run" && pwd)

# ------------------------------------------------------------------------------
# Sensitivity on the model
# ------------------------------------------------------------------------------
"$model" sensitivity --params "$run/params.txt" --pulse "$run/frontend/pad_pulse.txt" --seed 1 \
    --bits $bits >"$out/sensitivity.txt" 2>"$out/sensitivity.err" ||
    { cat "$out/sensitivity.err" >&2; fail "the model's sensitivity search failed"; }
fraction=$(value sensitivity_fraction "$out/sensitivity.txt")

# ------------------------------------------------------------------------------
# Transistor lane at that swing
# ------------------------------------------------------------------------------
corner=$(awk 'NR == 1 { print $2 }' "$run/header.spice")
vdd=$(awk '$1 == ".param" && $2 ~ /^vdd=/ { sub(/vdd=/, "", $2); print $2 }' "$run/header.spice")
[ -n "$corner" ] && [ -n "$vdd" ] || fail "no corner or supply in $run/header.spice"
export LRX_ROOT LRX_TX_SWING=$(calc "$fraction * $full_swing")
export SIGNOFF_HEADER=$run/header.spice SIGNOFF_NETLIST=$run/cells.spice SIGNOFF_VDD=$vdd SIGNOFF_CORNER=$corner
export LRX_CTLE=$(value ctle_code "$run/train.txt")
export LRX_H1=$(value h1_code "$out/sensitivity.txt") LRX_H2=$(value h2_code "$out/sensitivity.txt")
export LRX_DLEV=$(value dlev_code "$out/sensitivity.txt")
export LRX_SAMPLE_PHASE_PS=$(value sample_phase_ps "$out/sensitivity.txt")
export LRX_TRIM_DE=$(value trim_de "$run/train.txt") LRX_TRIM_DO=$(value trim_do "$run/train.txt")
export LRX_TRIM_EE=$(value trim_ee "$run/train.txt") LRX_TRIM_EO=$(value trim_eo "$run/train.txt")
export LRX_CLOCK_TO_SAMPLE_PS=$(value clock_to_sample_ps "$run/slicer.txt")
( cd "$out/slice" && bash "$LRX_ROOT/benches/lane_slice.sh" >../slice.txt ) ||
    fail "the whole-slice run failed (see $out/slice)"

cat "$out/sensitivity.txt" "$out/slice.txt"
