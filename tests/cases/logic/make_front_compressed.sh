#!/usr/bin/env bash
# ==============================================================================
# make_front_compressed.sh    lossy front end behind the summer's measured transfer
# ==============================================================================
# Generates front_compressed.params in this folder. The DC transfer and the
# tap weights come from spice/rx_summer.sp at the typical corner; the FIR,
# slicers, trim and threshold tables are the synthetic ones of the other cases.
# Run from the project's root after every change to the summer.
set -euo pipefail

root=$(pwd)
cells=${LRX_CELLS:-$root/spice}
out=${LRX_FRONT_OUT:-$root/tests/cases/logic/front_compressed.params}
work=${1:-$root/build/front_compressed}
LRX_STEP=make_front_compressed
source "$root/benches/lrx_lib.sh"

command -v ngspice >/dev/null || fail "ngspice is not on PATH"
: "${PDK_ROOT:?PDK_ROOT is not set}"
models=$PDK_ROOT/asap7/models
[ -f "$models/ngspice/7nm_TT.pm" ] && [ -f "$models/osdi/bsimcmg.osdi" ] || fail "no ASAP7 models under $models"

# ------------------------------------------------------------------------------
# Typical corner from the locked corner table
# ------------------------------------------------------------------------------
read -r vdd temp rscale cscale < <(awk '
    /^\[/ { inside = 0 }
    /^name/ && $3 == "\"tt\"" { inside = 1 }
    inside && $1 == "vdd"    { vdd = $3 }
    inside && $1 == "temp"   { temp = $3 }
    inside && $1 == "params" { gsub(/[{},=]/, " "); for (i = 1; i < NF; i++) {
                                   if ($i == "rscale") r = $(i + 1); if ($i == "cscale") c = $(i + 1) } }
    END { if (vdd == "" || temp == "" || r == "" || c == "") exit 1; print vdd, temp, r, c }' \
    "$root/signoff/lane.limits.toml") || fail "no tt corner in signoff/lane.limits.toml"

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
span=0.30              # summer input differential either side, V
step=0.005
ctle_code=15           # register default, sets the PGA's output common mode
tap_code=16

rm -rf "$work"
mkdir -p "$work"
cd "$work"
printf 'set num_threads=1\nosdi %s\n' "$models/osdi/bsimcmg.osdi" >.spiceinit

# One deck: the chain in front sets the summers' bias and input common mode,
# and ideal sources drive the summers' inputs around that common mode, so the
# table holds the summer alone. The mismatch draw is the lanes' seed 1 with
# the keys that the benches give these instances.
deck() {
    local name=$1 d1=$2 d2=$3 h1=$4 h2=$5 sweep=$6
    cat >"$name.sp" <<EOF
* summer DC transfer, typical corner
.param wire=1
.include $models/ngspice/7nm_TT.pm
.temp $temp
.param vdd=$vdd rscale=$rscale cscale=$cscale
.include $cells/lrx_common.inc
.param mmon=1 mmseed=1
.include $cells/rx_bias.sp
.include $cells/rx_term.sp
.include $cells/rx_ctle.sp
.include $cells/rx_pga.sp
.include $cells/rx_summer.sp
.option klu rshunt=1e12

Vdd    vdd        0   {vdd}
Vchi   chi_source 0   {vdd}
Rchi   chi_source chi 100
Iref   vdd        iref 25u

Xbias  iref 0 vcm ib_ctle ib_pga ib_sum_e ib_sum_o vdd 0 rx_bias mkey={lrxkey(1,1)}
Xterm  pad_p pad_n vcm vdd 0 rx_term mkey={lrxkey(1,2)}
Xctle  pad_p pad_n ctle_p ctle_n $(code_nodes $ctle_code 4) 0 ib_ctle 0 vdd 0 rx_ctle mkey={lrxkey(1,3)}
Xpga   ctle_p ctle_n pga_p pga_n ib_pga 0 vdd 0 rx_pga mkey={lrxkey(1,4)}

Ecm    cm   0  value={(v(pga_p)+v(pga_n))/2}
Vdiff  diff 0  0
Ein_p  in_p cm diff 0  0.5
Ein_n  in_n cm diff 0 -0.5

Xsum_e in_p in_n $d1 $d2 sum_e_p sum_e_n $(code_nodes "$h1" 6) $(code_nodes "$h2" 6) ib_sum_e 0 vdd 0 rx_summer mkey={lrxkey(1,5)}
Xsum_o in_p in_n $d1 $d2 sum_o_p sum_o_n $(code_nodes "$h1" 6) $(code_nodes "$h2" 6) ib_sum_o 0 vdd 0 rx_summer mkey={lrxkey(1,6)}

.control
set wr_singlescale
set numdgt=12
dc vdiff $sweep
let x = 1000 * (v(in_p) - v(in_n))
let even = 1000 * (v(sum_e_p) - v(sum_e_n))
let odd = 1000 * (v(sum_o_p) - v(sum_o_n))
wrdata $name.txt x even odd
echo generator_done
.endc
.end
EOF
    SPICE_USERINIT_DIR=$work ngspice -b "$name.sp" >"$name.log" 2>&1 || fail "ngspice exited non-zero on $name.sp"
    if grep -E '^(Error|ERROR)|error:|aborted|Timestep too small|Unable to open|Undefined parameter' "$name.log" >/dev/null; then
        fail "ngspice reported an error on $name.sp, see $work/$name.log"
    fi
    grep -q generator_done "$name.log" || fail "$name.sp did not reach its end, see $work/$name.log"
}

# ------------------------------------------------------------------------------
# DC transfer, taps off
# ------------------------------------------------------------------------------
# At code 0 each tap still carries one unit, odd in its data input, so the
# mean of the sweeps with both data inputs high and both low is the summer alone.
deck dc_high "chi 0" "chi 0" 0 0 "-$span $span $step"
deck dc_low  "0 chi" "0 chi" 0 0 "-$span $span $step"
points=$(awk -v s=$span -v d=$step 'BEGIN { printf "%d", 2 * s / d + 1.5 }')
for file in dc_high.txt dc_low.txt; do
    [ "$(wc -l <$file)" -eq "$points" ] || fail "$file does not hold the $points points of the sweep"
done
paste dc_high.txt dc_low.txt | awk '{ printf "%.4f %.4f %.4f\n", $2, ($3 + $7) / 2, ($4 + $8) / 2 }' >dc_table.txt
middle=$(( (points + 1) / 2 ))
read -r zero_even zero_odd < <(awk -v m=$middle 'NR == m { if ($1 * $1 > 1e-6) exit 1; print $2, $3 }' dc_table.txt) ||
    fail "the middle point of the sweep is not at zero input"

# ------------------------------------------------------------------------------
# Tap weights at zero input
# ------------------------------------------------------------------------------
# Each tap's data input flips alone, the other held high, at code 0 and tap_code.
weight() {
    local tap=$1 code=$2 h1=0 h2=0 high low
    [ "$tap" = h1 ] && h1=$code || h2=$code
    if [ "$tap" = h1 ]; then
        deck "${tap}_${code}_high" "chi 0" "chi 0" $h1 $h2 "0 0 1"
        deck "${tap}_${code}_low"  "0 chi" "chi 0" $h1 $h2 "0 0 1"
    else
        deck "${tap}_${code}_high" "chi 0" "chi 0" $h1 $h2 "0 0 1"
        deck "${tap}_${code}_low"  "chi 0" "0 chi" $h1 $h2 "0 0 1"
    fi
    high=$(awk 'NF { y = $3 } END { print y }' "${tap}_${code}_high.txt")
    low=$(awk 'NF { y = $3 } END { print y }' "${tap}_${code}_low.txt")
    awk -v a="$high" -v b="$low" 'BEGIN { printf "%.6f", (a - b) / 2 }'
}
for tap in h1 h2; do
    zero=$(weight $tap 0)
    full=$(weight $tap $tap_code)
    declare "${tap}_zero=$zero"
    declare "${tap}_per_code=$(awk -v a="$full" -v z="$zero" -v c=$tap_code 'BEGIN { printf "%.6f", (a - z) / c }')"
done

# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------
# One cursor a UI on the 10 ps grid. Under the case's 0.17 V pulse the
# summer's input carries 90 mV in the main cursor, 40 mV in h1, 12 mV in h2
# and 28 mV over h3 to h8, which no tap cancels.
cursors="0.9 0.4 0.12 0.08 0.06 0.05 0.04 0.03 0.02"
fir=$(echo $cursors | awk '{ for (i = 1; i <= NF; i++) { printf "%s%s", (i > 1 ? " 0 0 0 0 0 0 0 " : ""), $i } }')
trims=$(awk 'BEGIN { for (c = -32; c < 32; c++) printf " %g", 1.875 * c }')
thresholds=$(awk 'BEGIN { for (c = 0; c < 64; c++) printf " %g", 2.5 * c }')
{
    echo "# Generated by tests/cases/logic/make_front_compressed.sh from spice/rx_summer.sp"
    echo "# at tt ($vdd V, $temp C, mismatch seed 1). Regenerate it, never edit it."
    echo "# Synthetic lossy front end of polarity 0 ahead of the summer's measured DC"
    echo "# transfer (taps off, even and odd summer) and tap weights."
    printf '%-18s %s\n' corner synthetic
    printf '%-18s %s\n' ui_ps 80
    printf '%-18s %s\n' fe_dt_ps 10
    printf '%-18s %s\n' fe_fir "$fir"
    printf '%-18s%s\n' dc_in_mv "$(awk '{ printf " %.2f", $1 }' dc_table.txt)"
    printf '%-18s%s\n' dc_out_mv "$(awk -v z="$zero_even" '{ printf " %.3f", $2 - z }' dc_table.txt)"
    printf '%-18s%s\n' dc_out_odd_mv "$(awk -v z="$zero_odd" '{ printf " %.3f", $3 - z }' dc_table.txt)"
    printf '%-18s %s\n' tap1_mv_per_code "$h1_per_code"
    printf '%-18s %s\n' tap1_zero_mv "$h1_zero"
    printf '%-18s %s\n' tap2_mv_per_code "$h2_per_code"
    printf '%-18s %s\n' tap2_zero_mv "$h2_zero"
    printf '%-18s %s\n' tap_tau_ps 5
    printf '%-18s %s\n' noise_mv_rms 1
    echo "# trim 1.875 mV a code from code -32, threshold 2.5 mV a code from code 0"
    printf '%-18s%s\n' trim_mv "$trims"
    printf '%-18s%s\n' thr_mv "$thresholds"
    printf '%-18s %s\n' slicer_offset_mv "10 -7.5 22.5 -15"
    printf '%-18s %s\n' path_offset_cal_mv "0 0"
    printf '%-18s %s\n' path_offset_data_mv "0 0"
    printf '%-18s %s\n' decision_ps 30
    printf '%-18s %s\n' clock_to_sample_ps 20
    printf '%-18s %s\n' bias_settle_ns 300
    printf '%-18s %s\n' cold_settle_us 20
    printf '%-18s %s\n' rj_ps_rms 0.5
    printf '%-18s %s\n' dj_ps_pp 0
    printf '%-18s %s\n' kick_from_ps -20
    printf '%-18s %s\n' kick_dt_ps 2.5
    printf '%-18s %s\n' kick_even_mv "0 0"
    printf '%-18s %s\n' kick_odd_mv "0 0"
} >"$out"
echo "make_front_compressed: wrote $out (gain $(awk -v m=$middle 'NR == m - 1 { a = $2; x = $1 } NR == m + 1 { printf "%.4g", ($2 - a) / ($1 - x) }' dc_table.txt), h1 $h1_per_code mV a code)"
