#!/usr/bin/env bash
# ==============================================================================
# lane.sh    block runs, model training and the transistor lane
# ==============================================================================
# 'bias' runs the bias block alone, 'model' stops after the model's training,
# 'lane' goes on to the whole transistor slice with the codes that the logic
# found on the model.
set -euo pipefail

mode=${1:-}
case "$mode" in bias|model|lane) ;; *) echo "usage: lane.sh bias|model|lane" >&2; exit 2 ;; esac

LRX_ROOT=$(pwd)
LRX_STEP=$mode
source "$LRX_ROOT/benches/lrx_lib.sh"
: "${SIGNOFF_DIR:?SIGNOFF_DIR is not set}" "${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}"
: "${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}" "${SIGNOFF_VDD:?SIGNOFF_VDD is not set}"
: "${SIGNOFF_CORNER:?SIGNOFF_CORNER is not set}"
LRX_MEAS=${LRX_MEAS:-$LRX_ROOT/build/meas/lrxmeas}
model=${LRX_MODEL:-$LRX_ROOT/build/model/lrxmodel}
export LRX_ROOT LRX_MEAS SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER
[ -x "$LRX_MEAS" ] || fail "no measurement tool at $LRX_MEAS (build it with 'make tools')"
[ -x "$model" ] || fail "no model at $model (build it with 'make tools')"
command -v ngspice >/dev/null || fail "ngspice is not on PATH"
cd "$SIGNOFF_DIR"

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
ctle_code=${LRX_CTLE:-15}     # the CTLE register's default
rj_ps=0.3                      # stated random jitter of the sampling clock
dj_ps=3.2                      # duty error of the 160 ps slicer clock at the duty row's 52 %
model_seed=1
export LRX_CTLE=$ctle_code

# ------------------------------------------------------------------------------
# Bias settling alone
# ------------------------------------------------------------------------------
if [ "$mode" = bias ]; then
    mkdir -p bias
    ( cd bias && bash "$LRX_ROOT/benches/char_bias.sh" ../bias.params >../bias.txt ) ||
        fail "the bias block runs failed (see $SIGNOFF_DIR/bias)"
    cat bias.txt
    children_cpu_s cpu_s
    echo "cpu_s = $cpu_s"
    exit 0
fi

# ------------------------------------------------------------------------------
# Block runs on transistors
# ------------------------------------------------------------------------------
# Each bench runs its own front end, slicer, bias and kick, the lane leaving
# out the front end's checks of the model's parameters. The front end, slicer
# and bias runs need nothing of each other, so they run at once, each in its
# own folder with one ngspice process at a time; their messages are kept apart
# and printed in order once all three have ended. The kick needs the slicer's
# clock-to-sample time, so it follows them.
scope=full
[ "$mode" = lane ] && scope=lane
steps=(frontend slicer bias)
pids=()
for step in "${steps[@]}"; do
    mkdir -p "$step"
    ( cd "$step" && bash "$LRX_ROOT/benches/char_$step.sh" ../$step.params \
          $( [ "$step" = frontend ] && echo "$scope" ) >../$step.txt 2>../$step.log ) &
    pids+=($!)
done
failed=""
for i in "${!steps[@]}"; do
    wait "${pids[$i]}" || failed+=" ${steps[$i]}"
    [ ! -f "${steps[$i]}.log" ] || cat "${steps[$i]}.log" >&2
done
[ -z "$failed" ] || fail "the block runs failed:$failed (see $SIGNOFF_DIR and each one's .log)"

# the slicers' kickback, timed from the slicer's own sampling instant
mkdir -p kick
( cd kick && bash "$LRX_ROOT/benches/char_kick.sh" ../kick.params "$(value clock_to_sample_ps ../slicer.txt)" >../kick.txt ) ||
    fail "the kick block runs failed (see $SIGNOFF_DIR/kick)"

{
    echo "corner $SIGNOFF_CORNER"
    echo "ui_ps 80"
    echo "rj_ps_rms $rj_ps"
    echo "dj_ps_pp $dj_ps"
    cat frontend.params slicer.params bias.params kick.params
} >params.txt

# ------------------------------------------------------------------------------
# Training on the model
# ------------------------------------------------------------------------------
"$model" train --params params.txt --pulse frontend/pad_pulse.txt --seed $model_seed \
    --trace trace.csv >train.txt 2>train.err ||
    { cat train.err >&2; fail "the model's training failed (see $SIGNOFF_DIR/train.txt)"; }

# ------------------------------------------------------------------------------
# Offset left at each slicer in data mode, on the model
# ------------------------------------------------------------------------------
# The trim cancels what each slicer sees with cal set. In data mode the
# slicer input keeps path_offset_data - slicer_offset - trim_mv(code).
trims="$(value trim_de train.txt) $(value trim_do train.txt) $(value trim_ee train.txt) $(value trim_eo train.txt)"
awk -v trims="$trims" '
    $1 == "slicer_offset_mv" && NF == 5 { for (i = 0; i < 4; i++) slicer[i] = $(i + 2); found++ }
    $1 == "path_offset_data_mv" && NF == 3 { path[0] = $2; path[1] = $3; found++ }
    $1 == "trim_mv" && NF == 65 { for (i = 0; i < 64; i++) trim[i] = $(i + 2); found++ }
    END {
        if (found != 3) exit 1
        split(trims, code, " "); split("de do ee eo", name, " ")
        for (s = 0; s < 4; s++) {
            left = path[s % 2] - slicer[s] - trim[code[s + 1] + 32]
            printf "model_offset_after_trim_%s_mv = %.4f\n", name[s + 1], left
            if (left < 0) left = -left
            if (left > worst) worst = left
        }
        printf "model_offset_after_trim_max_mv = %.4f\n", worst
    }' params.txt >offset_after_trim.txt || fail "params.txt lacks the slicer offsets, path offsets or trim table"

if [ "$mode" = model ]; then
    # The long run samples at the trained instant, so the statistical eye is
    # read there too, at the lowest probability that 4e6 bits can show.
    trained="$(value h1_code train.txt),$(value h2_code train.txt),$(value dlev_code train.txt),${trims// /,}"
    "$model" stateye --params params.txt --pulse frontend/pad_pulse.txt --codes "$trained" \
        --phase-ps "$(value sample_phase_ps train.txt)" --probability 1e-5 --bits 4000000 --seed $model_seed \
        >stat_check.txt 2>stat_check.err ||
        { cat stat_check.err >&2; fail "the statistical eye's long-run check failed (see $SIGNOFF_DIR/stat_check.txt)"; }
    cat frontend.txt slicer.txt bias.txt kick.txt train.txt offset_after_trim.txt
    grep -E '^(stat_eye_(probability|at_phase(_even|_odd)?_mv)|long_run_[a-z_]+) = ' stat_check.txt ||
        fail "stat_check.txt holds none of the long-run check's figures"
    children_cpu_s cpu_s
    echo "cpu_s = $cpu_s"
    exit 0
fi

# ------------------------------------------------------------------------------
# Whole transistor slice with the trained codes
# ------------------------------------------------------------------------------
export LRX_H1=$(value h1_code train.txt) LRX_H2=$(value h2_code train.txt) LRX_DLEV=$(value dlev_code train.txt)
export LRX_TRIM_DE=$(value trim_de train.txt) LRX_TRIM_DO=$(value trim_do train.txt)
export LRX_TRIM_EE=$(value trim_ee train.txt) LRX_TRIM_EO=$(value trim_eo train.txt)
export LRX_SAMPLE_PHASE_PS=$(value sample_phase_ps train.txt)
export LRX_CLOCK_TO_SAMPLE_PS=$(value clock_to_sample_ps slicer.txt)
[ "$(value ctle_code train.txt)" = "$ctle_code" ] || fail "the logic's CTLE code differs from the one characterised"

mkdir -p slice
( cd slice && bash "$LRX_ROOT/benches/lane_slice.sh" >../slice.txt ) || fail "the whole-slice run failed (see $SIGNOFF_DIR/slice)"

# ------------------------------------------------------------------------------
# The model's eye on the same bits, codes and instant
# ------------------------------------------------------------------------------
codes="$LRX_H1,$LRX_H2,$LRX_DLEV,$LRX_TRIM_DE,$LRX_TRIM_DO,$LRX_TRIM_EE,$LRX_TRIM_EO"
"$model" eye --params params.txt --pulse frontend/pad_pulse.txt --bits slice/sent.txt --lead 1e-9 \
    --codes "$codes" --phase-ps "$LRX_SAMPLE_PHASE_PS" >model_eye.txt 2>model_eye.err ||
    { cat model_eye.err >&2; fail "the model's eye on the lane's bits failed"; }
lane_eye=$(value eye_height_mv slice.txt); model_eye=$(value eye_height_mv model_eye.txt)
awk -v l="$lane_eye" 'BEGIN { exit !(l > 0) }' || fail "the transistor eye is closed ($lane_eye mV), no agreement can be judged"

# each summer's model eye against its own transistor eye, and the larger error
error_even=$(calc "100 * ($(value eye_height_even_mv model_eye.txt) - $(value eye_height_even_mv slice.txt)) / $(value eye_height_even_mv slice.txt)")
error_odd=$(calc "100 * ($(value eye_height_odd_mv model_eye.txt) - $(value eye_height_odd_mv slice.txt)) / $(value eye_height_odd_mv slice.txt)")
error_worst=$(awk -v a="$error_even" -v b="$error_odd" 'BEGIN { a = (a < 0) ? -a : a; b = (b < 0) ? -b : b; print (a > b) ? a : b }')

# the h1 loop: the other phase's decision, then the h1 pair and summer to 90 %
decision=$(value decision_ps slicer.txt); settle=$(value tap_settle_90_ps frontend.txt)
h1_loop=$(calc "$decision + $settle")
h1_mv=$(calc "$LRX_H1 * $(value tap1_mv_per_code frontend.txt)")

children_cpu_s cpu_s
cat slice.txt offset_after_trim.txt
cat <<FIGURES
eye_model_height_mv = $model_eye
eye_model_width_ui = $(value eye_width_ui model_eye.txt)
eye_model_error_pct = $error_worst
eye_model_error_even_pct = $error_even
eye_model_error_odd_pct = $error_odd
eye_model_error_worse_eyes_pct = $(calc "100 * ($model_eye - $lane_eye) / $lane_eye")
ctle_code = $ctle_code
h1_code = $LRX_H1
h1_code_abs = ${LRX_H1#-}
h1_mv = $h1_mv
h1_loop_ps = $h1_loop
ui_ps = 80
h2_code = $LRX_H2
dlev_code = $LRX_DLEV
trim_de = $LRX_TRIM_DE
trim_do = $LRX_TRIM_DO
trim_ee = $LRX_TRIM_EE
trim_eo = $LRX_TRIM_EO
sample_phase_ps = $LRX_SAMPLE_PHASE_PS
clock_to_sample_ps = $LRX_CLOCK_TO_SAMPLE_PS
cpu_s = $cpu_s
FIGURES
