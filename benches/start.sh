#!/usr/bin/env bash
# ==============================================================================
# start.sh    whole-slice start over the codes' ends
# ==============================================================================
set -euo pipefail

LRX_ROOT=$(pwd)
LRX_STEP=start
source "$LRX_ROOT/benches/lrx_lib.sh"
: "${SIGNOFF_DIR:?SIGNOFF_DIR is not set}" "${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}"
: "${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}" "${SIGNOFF_VDD:?SIGNOFF_VDD is not set}"
export LRX_ROOT SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD
vdd=$SIGNOFF_VDD
command -v ngspice >/dev/null || fail "ngspice is not on PATH"
cd "$SIGNOFF_DIR"

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
tx_cm=0.35
ck4_period=640e-12
lead=$slice_clock_lead                            # both clocks low until ck_p's first pulse
stop=$(calc "$lead + 2 * $ck4_period")
tolerance=0.01                                    # VCM and each tail against the bias run

# Codes at their ends and between them; the trained codes are left to the
# lane's own start.
#        name         ctle  h1   h2   dlev  de   do   ee   eo
cases=(
    "low_ends      15   -32  -32   0   -32  -32  -32  -32"
    "high_ends     15    31   31  63    31   31   31   31"
    "trims_high    15     0    0   0    31   31   31   31"
    "trims_low     15     0    0  63   -32  -32  -32  -32"
    "taps_high     15    12   12  32     0    0    0    0"
    "taps_low      15   -12  -12  32     0    0    0    0"
    "between_high  15     4   -4  34    20   21   19   22"
    "between_low    0    -4    4  28   -20  -19  -21  -18"
)

# ------------------------------------------------------------------------------
# Bias block run
# ------------------------------------------------------------------------------
# The bias bench's settled state is its operating point with the tails on,
# and its blocks are the slice's own cells with the same mismatch keys, so
# each tail of the slice is held to the same device's current there.
mkdir -p bias
( cd bias && bash "$LRX_ROOT/benches/char_bias.sh" ../bias.params >../bias.txt ) ||
    fail "the bias block runs failed (see $SIGNOFF_DIR/bias)"
settled() {
    awk -v n="$1" '$1 == n && $2 == "=" { v = $3; if (v < 0) v = -v; print v; found = 1; exit } END { exit !found }' \
        bias/bias_final.log || fail "no settled value of $1 in bias/bias_final.log"
}
vcm_bias=$(settled 'v(vcm)')

# CTLE (both tails), PGA, even and odd summer
tail_devices=("n.xctle.ntail_p n.xctle.ntail_n" "n.xpga.ntail" "n.xsum_e.ntail" "n.xsum_o.ntail")
tail_bias=()
for devices in "${tail_devices[@]}"; do
    sum=0
    for device in $devices; do sum=$(calc "$sum + $(settled "@$device[ids]")"); done
    tail_bias+=("$sum")
done

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
saved="v(ck4_out) v(xslice.ck_e) v(xslice.ck_o) v(xslice.de_p) v(xslice.de_n) v(xslice.do_p) v(xslice.do_n)"
saved+=" v(xslice.ee_p) v(xslice.ee_n) v(xslice.eo_p) v(xslice.eo_n) v(xslice.vcm)"
currents=""
for devices in "${tail_devices[@]}"; do
    for device in $devices; do currents+=" @n.xslice.${device#n.}[ids]"; done
done

one_case() {
    local name=$1 ctle=$2 h1=$3 h2=$4 dlev=$5 de=$6 do=$7 ee=$8 eo=$9
    {
        echo "Vtx_p txs_p 0 $tx_cm"
        echo "Vtx_n txs_n 0 $tx_cm"
        slice_net "$lead" "$ctle" "$h1" "$h2" "$dlev" "$de" "$do" "$ee" "$eo"
    } >net.inc
    slice_start start "whole slice start, $name" net.inc
    {
        deck_head "whole slice start, $name"
        cat <<EOF
.option klu
.include start.start.inc
.include net.inc
.tran 1p $stop 0 2.5p
.control
save $saved $currents
run
$(wave_out)
wrdata start.txt $saved $currents
echo lane_done
.endc
.end
EOF
    } >start.sp
    spice start.sp
    reached start.txt "$stop"
}

# Started: ck4_out crosses half supply both ways after the clock's lead-in, every SR
# latch is complementary (80 % of vdd apart) just before each later rising
# edge of its clock, at least twice, and VCM and each tail, averaged over the
# last half ck4_out period, lie within the tolerance of the bias run's.
judge() {
    awk -v v="$vdd" -v lead="$lead" -v stop="$stop" -v half="$(calc "$ck4_period / 2")" \
        -v vcm0="$vcm_bias" -v tails="${tail_bias[*]}" -v tol="$tolerance" '
        function check_latch(k, t) {
            if (!((prev[k] - prev[k + 1]) > 0.8 * v || (prev[k + 1] - prev[k]) > 0.8 * v)) bad_latch[k] = t
            looked[k]++
        }
        NR == 1 { next }
        {
            t = $1
            # ck4_out toggles
            hi = $2 > v / 2
            if (t > lead && NR > 2 && hi != last_hi) toggles++
            last_hi = hi
            # each rising edge of a slicer clock after its first one reads the
            # latch at the last sample before the edge
            for (c = 0; c < 2; c++) {
                ck = $(3 + c) > v / 2
                if (NR > 2 && ck && !last_ck[c]) {
                    if (rises[c]++) for (s = 0; s < 2; s++) check_latch(5 + 4 * s + 2 * c, t)
                }
                last_ck[c] = ck
            }
            for (k = 5; k <= 12; k++) prev[k] = $k
            if (t >= stop - half) { vcm += $13; for (i = 14; i <= NF; i++) cur[i] += $i; n++ }
        }
        END {
            split(tails, tail, " ")
            ok = (toggles >= 2)
            if (toggles < 2) printf "ck4_out toggled %d times\n", toggles
            for (k = 5; k <= 12; k += 2) {
                if (looked[k] < 2) { ok = 0; printf "latch at column %d not evaluated\n", k }
                if (k in bad_latch) { ok = 0; printf "latch at column %d not complementary at %.4g s\n", k, bad_latch[k] }
            }
            dev = (vcm / n - vcm0) / vcm0; if (dev < 0) dev = -dev
            if (!(dev <= tol)) { ok = 0; printf "VCM %.3f mV against %.3f mV\n", 1000 * vcm / n, 1000 * vcm0 }
            printf "vcm_dev_pct = %.4f\n", 100 * dev
            # tail columns: CTLE two devices, then PGA, even and odd summer
            got[1] = (cur[14] + cur[15]) / n; got[2] = cur[16] / n; got[3] = cur[17] / n; got[4] = cur[18] / n
            worst = 0
            for (j = 1; j <= 4; j++) {
                d = (got[j] - tail[j]) / tail[j]; if (d < 0) d = -d
                if (d > worst) worst = d
                if (!(d <= tol)) { ok = 0; printf "tail %d %.3f uA against %.3f uA in the bias run\n", j, 1e6 * got[j], 1e6 * tail[j] }
                printf "tail_%d_ua %.3f bias %.3f\n", j, 1e6 * got[j], 1e6 * tail[j]
            }
            printf "tail_dev_pct = %.4f\n", 100 * worst
            printf "started = %d\n", ok
        }' "$1"
}

failures=0; held=0; sparse=0; count=0
vcm_worst=0; tail_worst=0
: >cases.txt
for row in "${cases[@]}"; do
    read -r name codes <<<"$row"
    count=$(( count + 1 ))
    mkdir -p "$name"
    if ( cd "$name" && one_case "$name" $codes ) >"$name/case.log" 2>&1 &&
       judge "$name/start.txt" >"$name/judged.txt" && [ "$(value started "$name/judged.txt")" = 1 ]; then
        step=$(cat "$name/start.start.txt")
        [ "$step" = held ] && held=$(( held + 1 )) || sparse=$(( sparse + 1 ))
        vcm_worst=$(awk -v a="$vcm_worst" -v b="$(value vcm_dev_pct "$name/judged.txt")" 'BEGIN { print (b > a) ? b : a }')
        tail_worst=$(awk -v a="$tail_worst" -v b="$(value tail_dev_pct "$name/judged.txt")" 'BEGIN { print (b > a) ? b : a }')
        echo "$name started ($step point)" >>cases.txt
    else
        failures=$(( failures + 1 ))
        echo "$name failed: $(tr '\n' ' ' <"$name/judged.txt" 2>/dev/null || tail -3 "$name/case.log" | tr '\n' ' ')" >>cases.txt
    fi
    echo "start: $(tail -1 cases.txt)" >&2
done

children_cpu_s cpu_s
cat <<EOF
start_cases = $count
start_failures = $failures
start_held = $held
start_sparse = $sparse
start_vcm_dev_max_pct = $vcm_worst
start_tail_dev_max_pct = $tail_worst
vcm_bias_mv = $(calc "1000 * $vcm_bias")
cpu_s = $cpu_s
EOF
