#!/usr/bin/env bash
# ==============================================================================
# lane_slice.sh    PRBS7 through channel and whole transistor slice
# ==============================================================================
set -euo pipefail

LRX_ROOT=${LRX_ROOT:-$(pwd)}
LRX_STEP=lane
source "$LRX_ROOT/benches/lrx_lib.sh"

: "${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}" "${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}"
vdd=${SIGNOFF_VDD:?SIGNOFF_VDD is not set}
meas=${LRX_MEAS:-$LRX_ROOT/build/meas/lrxmeas}
[ -x "$meas" ] || fail "no measurement tool at $meas (build it with 'make tools')"
command -v ngspice >/dev/null || fail "ngspice is not on PATH"

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
# The codes and the sampling instant come from the caller, which takes them
# from the model's training at the same corner.
ui=80e-12
lead=1e-9              # zero differential at the pads before the first bit
edge=33.3e-12          # 0-100 % ramp, 20 ps from 20 to 80 %
swing=${LRX_TX_SWING:-0.225}  # per side, open circuit, by default 0.45 Vppd at the pads at DC
tx_cm=0.35
seed=${LRX_SEED:-5}
# Four whole PRBS7 periods after the 24-bit warm-up, and four bits more, so
# that the eye and energy windows hold every pattern four times. The check
# then compares 522 bits against the row's 500.
lane_bits=${LRX_BITS:-536}
ctle_code=${LRX_CTLE:?LRX_CTLE is not set}
h1_code=${LRX_H1:?LRX_H1 is not set}
h2_code=${LRX_H2:?LRX_H2 is not set}
dlev_code=${LRX_DLEV:?LRX_DLEV is not set}
trim_de=${LRX_TRIM_DE:?LRX_TRIM_DE is not set}
trim_do=${LRX_TRIM_DO:?LRX_TRIM_DO is not set}
trim_ee=${LRX_TRIM_EE:?LRX_TRIM_EE is not set}
trim_eo=${LRX_TRIM_EO:?LRX_TRIM_EO is not set}
sample_phase=${LRX_SAMPLE_PHASE_PS:?LRX_SAMPLE_PHASE_PS is not set}   # bit start to sampling instant
clock_to_sample=${LRX_CLOCK_TO_SAMPLE_PS:?LRX_CLOCK_TO_SAMPLE_PS is not set}
awk -v s="$swing" 'BEGIN { exit !(s > 0 && s < 1) }' || fail "LRX_TX_SWING '$swing' is not a swing in volts"

# ------------------------------------------------------------------------------
# Transmitter pattern
# ------------------------------------------------------------------------------
"$meas" prbs --seed "$seed" --bits "$lane_bits" --ui $ui --edge $edge --lead $lead \
    --amp $swing --cm $tx_cm --node-p txs_p --node-n txs_n \
    --deck tx_pwl.inc --bits-out sent.txt --source expression >prbs.txt || fail "pattern generation failed"

# ------------------------------------------------------------------------------
# Whole slice
# ------------------------------------------------------------------------------
# The clock is launched so that ck_p plus the clock-to-sample delay lands on
# the sampling instant of bit 0, so the even slicers take the even bits. ck_p
# crosses half swing slice_clock_half_edge into its period.
ck_period=$(calc "2 * $ui")
sample0=$(calc "$lead + $sample_phase * 1e-12")
ck_delay=$(awk -v s="$sample0" -v d="$clock_to_sample" -v p="$ck_period" -v h="$slice_clock_half_edge" \
    'BEGIN { t = s - d * 1e-12 - h; while (t < 0) t += p; while (t >= p) t -= p; printf "%.6g", t }')
lane_stop=$(calc "$lead + ($lane_bits + 40) * $ui + $sample_phase * 1e-12")
{
    echo ".include tx_pwl.inc"
    slice_net "$ck_delay" "$ctle_code" "$h1_code" "$h2_code" "$dlev_code" "$trim_de" "$trim_do" "$trim_ee" "$trim_eo"
} >lane_net.inc

slice_start lane "whole slice, PRBS7 seed $seed" lane_net.inc
deck_head "whole slice, PRBS7 seed $seed" >lane.sp
cat >>lane.sp <<DECK
* KLU with a 2 ps largest step runs every corner. At 2 ps the decisions
* matched the default solver at 1 ps, with the summer outputs within 0.4 mV at
* the sampling instants. On this deck 2.5 ps moved the largest sampled level
* by up to 0.54 mV (ff) and an eye by 0.24 mV (ss) from 2 ps, so the step
* stays at 2 ps (design note 20.16). The transmitter and the clock are
* behavioural sources of time, which set no breakpoints, so the step control
* alone places the points (design note 19.11).
.option klu
.include lane.start.inc
.include lane_net.inc
.tran 1p $lane_stop 0 2p
.control
save v(xslice.sum_e_p) v(xslice.sum_e_n) v(xslice.sum_o_p) v(xslice.sum_o_n) v(pad_p) v(pad_n)
save v(ck4_out) v(q_0) v(q_1) v(q_2) v(q_3) v(q_4) v(q_5) v(q_6) v(q_7)
save i(vdd_bias) i(vdd_ctle) i(vdd_pga) i(vdd_sum) i(vdd_slc) i(vdd_dmx) i(vdd_ckb) i(vdd_div)
run
rusage time
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata lane_sum.txt v(xslice.sum_e_p) v(xslice.sum_e_n) v(xslice.sum_o_p) v(xslice.sum_o_n) v(pad_p) v(pad_n)
wrdata lane_words.txt v(ck4_out) v(q_0) v(q_1) v(q_2) v(q_3) v(q_4) v(q_5) v(q_6) v(q_7)
wrdata lane_supply.txt i(vdd_bias) i(vdd_ctle) i(vdd_pga) i(vdd_sum) i(vdd_slc) i(vdd_dmx) i(vdd_ckb) i(vdd_div)
echo lane_done
.endc
.end
DECK
spice lane.sp
echo "lane: lane.sp started from the $(cat lane.start.txt) point" >&2
for file in lane_sum.txt lane_words.txt lane_supply.txt; do reached $file "$lane_stop"; done
cpu=$(awk -F'= ' '/^Total analysis time/ { v = $2 } END { if (v != "") print v + 0 }' lane.log)
[ -n "$cpu" ] || fail "ngspice printed no CPU time in lane.log"

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
"$meas" check --wave lane_words.txt --clock 'v(ck4_out)' \
    --data 'v(q_0),v(q_1),v(q_2),v(q_3),v(q_4),v(q_5),v(q_6),v(q_7)' \
    --vth "$(calc "$vdd / 2")" --sent sent.txt --skip 6 --latency-max 126 >check.txt ||
    fail "bit check failed (see check.txt and the log above)"

# even clock edges meet the bits of even index
window_from=$(calc "$lead + 24 * $ui + $sample_phase * 1e-12")
window_to=$(calc "$lead + ($lane_bits - 4) * $ui + $sample_phase * 1e-12")
awk -v l="$lead" -v u="$ui" -v ph="$sample_phase" -v from="$window_from" -v to="$window_to" '
    { k = NR - 1; t = l + k * u + ph * 1e-12
      if (t >= from && t <= to) printf "%.12g %d\n", t, $1 > (k % 2 == 0 ? "samples_even.txt" : "samples_odd.txt") }' sent.txt
"$meas" eye --wave lane_sum.txt --col 'v(xslice.sum_e_p)' --neg 'v(xslice.sum_e_n)' --samples samples_even.txt \
    --ui $ui --step 0.5e-12 >eye_e.txt || fail "eye of the even summer failed"
"$meas" eye --wave lane_sum.txt --col 'v(xslice.sum_o_p)' --neg 'v(xslice.sum_o_n)' --samples samples_odd.txt \
    --ui $ui --step 0.5e-12 >eye_o.txt || fail "eye of the odd summer failed"
"$meas" worst --height "$(value height_mv eye_e.txt),$(value height_mv eye_o.txt)" \
    --width "$(value width_ui eye_e.txt),$(value width_ui eye_o.txt)" >eye_worst.txt || fail "worst eye failed"

# The main pair carries the sampled level plus what both taps take off, so
# its 1 dB point from the front-end runs must lie above that sum.
frontend=../frontend.txt
[ -f $frontend ] || fail "no $frontend with the summer's 1 dB point and tap weights"
level_max() {
    local phase=$1 summer=$2
    "$meas" sample --wave lane_sum.txt --col "v(xslice.sum_${summer}_p)" --neg "v(xslice.sum_${summer}_n)" \
        --times samples_$phase.txt >levels_$phase.txt || fail "sampling the $phase summer failed"
    awk -v n="$(wc -l <samples_$phase.txt)" '$1 == "sample" { v = 1000 * $4; if (v < 0) v = -v; if (v > m) m = v; k++ }
        END { if (k == 0 || k != n) exit 1; printf "%.4f", m }' levels_$phase.txt ||
        fail "levels_$phase.txt does not hold one level for each instant of samples_$phase.txt"
}
level_even=$(level_max even e); level_odd=$(level_max odd o)
level_worst=$(awk -v a="$level_even" -v b="$level_odd" 'BEGIN { print (a > b) ? a : b }')
comp_1db=$(value summer_comp_1db_mv $frontend)
tap1_weight=$(value tap1_mv_per_code $frontend); tap2_weight=$(value tap2_mv_per_code $frontend)
tap_load=$(awk -v a="$h1_code" -v b="$h2_code" -v p="$tap1_weight" -v q="$tap2_weight" \
    'BEGIN { x = a * p; y = b * q; if (x < 0) x = -x; if (y < 0) y = -y; printf "%.4f", x + y }')

"$meas" energy --wave lane_supply.txt \
    --cols 'i(vdd_bias),i(vdd_ctle),i(vdd_pga),i(vdd_sum),i(vdd_slc),i(vdd_dmx),i(vdd_ckb),i(vdd_div)' \
    --names bias,ctle,pga,summers,slicers,demux,clkbuf,clkdiv --vdd "$vdd" \
    --from "$window_from" --to "$window_to" --bits "$(calc "int(($window_to - $window_from) / $ui)")" >energy.txt ||
    fail "energy failed"
# four whole PRBS7 periods, so the pattern's own balance adds nothing
"$meas" mean --wave lane_sum.txt --col 'v(pad_p)' --neg 'v(pad_n)' --from "$window_from" \
    --to "$(calc "$window_from + 4 * 127 * $ui")" >pad.txt || fail "pad mean failed"

cat <<FIGURES
tx_swing_mv = $(calc "1000 * $swing")
errors = $(value errors check.txt)
bits = $(value bits check.txt)
bits_simulated = $lane_bits
latency_bits = $(value latency_bits check.txt)
eye_height_mv = $(value height_mv eye_worst.txt)
eye_width_ui = $(value width_ui eye_worst.txt)
eye_height_even_mv = $(value height_mv eye_e.txt)
eye_width_even_ui = $(value width_ui eye_e.txt)
eye_height_odd_mv = $(value height_mv eye_o.txt)
eye_width_odd_ui = $(value width_ui eye_o.txt)
sampling_offset_even_ui = $(calc "$(value centre_ps eye_e.txt) / 80")
sampling_offset_odd_ui = $(calc "$(value centre_ps eye_o.txt) / 80")
pad_mean_mv = $(calc "1000 * $(value mean pad.txt)")
slice_cpu_s = $cpu
slice_cpu_s_per_bit = $(calc "$cpu / $lane_bits")
summer_sampled_max_mv = $level_worst
summer_sampled_max_even_mv = $level_even
summer_sampled_max_odd_mv = $level_odd
summer_tap_mv = $tap_load
summer_comp_1db_mv = $comp_1db
summer_comp_margin_mv = $(calc "$comp_1db - ($level_worst + $tap_load)")
FIGURES
grep -E '^energy_' energy.txt
