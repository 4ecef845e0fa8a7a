#!/usr/bin/env bash
# ==============================================================================
# char_kick.sh    the data slicers' kickback on their summer, for the model
# ==============================================================================
# When a StrongARM slicer regenerates, its X nodes part and their swing
# couples back through the input pair's gate-drain capacitance onto the
# summer output that it samples. The kick opposes the decision, so it pulls
# the summer's eye in just after each sampling instant (design note 13.17).
#
# The whole slice runs with a steady differential at the pads, once positive
# and once negative, with the lane's clock. Half the difference between the
# two summer waveforms, taken around each sampling instant and less its value
# before the instant, is the kick that a decision of 1 adds; a decision of 0
# adds its negative. The error slicers sit at the top threshold code, so they
# decide 0 in both runs and their own kick drops out of the difference.
set -euo pipefail

LRX_ROOT=${LRX_ROOT:?LRX_ROOT is not set}
LRX_STEP=kick
source "$LRX_ROOT/benches/lrx_lib.sh"

out=${1:?usage: char_kick.sh OUTFILE CLOCK_TO_SAMPLE_PS}
clock_to_sample=${2:?usage: char_kick.sh OUTFILE CLOCK_TO_SAMPLE_PS}
: "${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}" "${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}"
vdd=${SIGNOFF_VDD:?SIGNOFF_VDD is not set}
command -v ngspice >/dev/null || fail "ngspice is not on PATH"

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
period=160e-12          # slicer clock, half rate
ck_delay=200e-12        # first rising edge of ck_p at the source
level=0.1               # pad differential: the summers sit near the eye's inner levels
ctle_code=${LRX_CTLE:-15}
first=2                 # first period averaged: from the third on, the kick repeats within 0.1 mV (ff)
periods=4               # clock periods averaged up to
odd_shift=80            # ps from the even summer's instant to the odd one's
kick_from=-20           # ps from the sampling instant
kick_to=60
kick_dt=2.5

# sampling instants as the lane places them: the clock source's middle, then
# the slicer's clock-to-sample time
sample0=$(calc "$ck_delay + $slice_clock_half_edge + $clock_to_sample * 1e-12")

# Two periods are averaged and the runs stop 10 ps after the odd summer's
# last window. The tables move by at most 0.005 mV from the mean of the
# third to fifth periods at tt, ss and ff, and the trained codes hold. With
# one period the ss training already took other tap codes.
stop=$(calc "$sample0 + ($periods - 1) * $period + ($odd_shift + $kick_to + 10) * 1e-12")

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
circuit() {
    local sign=$1
    cat <<EOF
* The channel's coupling capacitors pass no steady level, so the pads are
* driven from the slice's own common mode through 50 ohm per side, the gain
* making up for the divider with the termination.
Vdiff diff 0 $(calc "$sign * $level")
Esrc_p src_p xslice.vcm diff 0 {(1+rscale)/(2*rscale)}
Esrc_n src_n xslice.vcm diff 0 {-(1+rscale)/(2*rscale)}
Rsrc_p src_p pad_p 50
Rsrc_n src_n pad_n 50
Vchi chi 0 {vdd}
Vdd vdd 0 {vdd}
Iref vdd iref 25u
$(slice_clock "$ck_delay")
Xslice pad_p pad_n ck_p ck_n iref rst 0 0
+ $(code_nodes "$ctle_code" 4) $(code_nodes 0 6) $(code_nodes 0 6) $(code_nodes 63 6)
+ $(code_nodes 0 6) $(code_nodes 0 6) $(code_nodes 0 6) $(code_nodes 0 6)
+ q_7 q_6 q_5 q_4 q_3 q_2 q_1 q_0 e_7 e_6 e_5 e_4 e_3 e_2 e_1 e_0 ck4_out
+ vdd vdd vdd vdd vdd vdd vdd vdd 0 rx_slice
EOF
}

deck() {
    local name=$1 sign=$2
    circuit "$sign" >"$name.net.inc"
    slice_start "$name" "slicer kickback, steady pads, sign $sign" "$name.net.inc"
    {
        deck_head "slicer kickback, steady pads, sign $sign"
        cat <<EOF
.option klu
.include $name.start.inc
.include $name.net.inc
.tran 1p $stop 0 1p
.control
save v(xslice.sum_e_p) v(xslice.sum_e_n) v(xslice.sum_o_p) v(xslice.sum_o_n) v(pad_p) v(pad_n)
save v(xslice.de_p) v(xslice.de_n) v(xslice.do_p) v(xslice.do_n)
run
$(wave_out)
wrdata $name.txt v(xslice.sum_e_p) v(xslice.sum_e_n) v(xslice.sum_o_p) v(xslice.sum_o_n) v(pad_p) v(pad_n) v(xslice.de_p) v(xslice.de_n) v(xslice.do_p) v(xslice.do_n)
echo lane_done
.endc
.end
EOF
    } >"$name.sp"
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
# KLU and the whole slice's start, as in the lane and the start bench.
run() {
    local name=$1 sign=$2
    deck "$name" "$sign"
    spice "$name.sp"
    echo "kick: $name.sp started from the $(cat "$name.start.txt") point" >&2
    reached "$name.txt" "$stop"
}
run high 1
run low -1

# ------------------------------------------------------------------------------
# Kick tables
# ------------------------------------------------------------------------------
# For each summer (column pair), the mean over periods first..periods-1 of
# the output at each offset from its sampling instant, high run less low run,
# halved; then less its value at the first offset. The data slicers must
# have decided 1 in the high run and 0 in the low run at every instant.
table() {
    local column=$1 decision=$2 shift_ps=$3
    awk -v c=$column -v d=$decision -v s0="$sample0" -v sh="$shift_ps" -v p="$period" \
        -v first=$first -v n=$periods -v from=$kick_from -v to=$kick_to -v dt=$kick_dt -v v="$vdd" '
        FNR == 1 { file++; next }
        { t[file, FNR] = $1; y[file, FNR] = 1000 * ($c - $(c + 1)); q[file, FNR] = $d - $(d + 1); rows[file] = FNR }
        # the last row at or before x; an x outside the run marks the table bad
        function row(f, x,   lo, hi, mid) {
            lo = 2; hi = rows[f]
            if (x < t[f, lo] || x > t[f, hi]) { bad = 1; return lo }
            while (hi - lo > 1) { mid = int((lo + hi) / 2); if (t[f, mid] <= x) lo = mid; else hi = mid }
            return lo
        }
        function at(f, x,   i) {
            i = row(f, x)
            return y[f, i] + (y[f, i + 1] - y[f, i]) * (x - t[f, i]) / (t[f, i + 1] - t[f, i])
        }
        function decided(f, x) { return q[f, row(f, x)] }
        END {
            if (file != 2) exit 2
            steps = int((to - from) / dt + 0.5)
            for (k = first; k < n; k++) {
                s = s0 + sh * 1e-12 + k * p
                # the decision, read 50 ps after the instant
                if (!(decided(1, s + 50e-12) > v / 2) || !(decided(2, s + 50e-12) < -v / 2)) wrong = 1
                for (i = 0; i <= steps; i++) {
                    x = s + (from + i * dt) * 1e-12
                    sum[i] += (at(1, x) - at(2, x)) / 2
                }
            }
            if (bad) exit 3
            if (wrong) exit 4
            for (i = 0; i <= steps; i++) printf " %.4f", (sum[i] - sum[0]) / (n - first)
            printf "\n"
        }' high.txt low.txt
}
# wrdata columns: time, sum_e p/n, sum_o p/n, pads p/n, de p/n, do p/n
kick_even=$(table 2 8 0) || fail "the even kick table failed (exit $?: 3 an instant outside the runs, 4 a decision against the pads)"
kick_odd=$(table 4 10 $odd_shift) || fail "the odd kick table failed (exit $?: 3 an instant outside the runs, 4 a decision against the pads)"

# the pads' mean differential in the high run over the averaged periods
pad_mv=$(awk -v s0="$sample0" -v from="$first" -v p="$period" \
    'FNR > 1 && $1 >= s0 + from * p { m += 1000 * ($6 - $7); n++ } END { if (n) printf "%.3f", m / n }' high.txt)
[ -n "$pad_mv" ] || fail "high.txt holds no samples after period $first"

{
    echo "kick_from_ps $kick_from"
    echo "kick_dt_ps $kick_dt"
    echo "kick_even_mv$kick_even"
    echo "kick_odd_mv$kick_odd"
} >"$out.part"
mv "$out.part" "$out"

extreme() { awk '{ m = 0; for (i = 1; i <= NF; i++) if ($i < m) m = $i; printf "%.4f", m }' <<<"$1"; }
times >times.txt
cpu=$(awk 'NR == 2 { for (i = 1; i <= 2; i++) { split($i, part, "m"); total += 60 * part[1] + part[2] }
        printf "%.1f", total }' times.txt)
cat <<EOF
kick_pad_mv = $pad_mv
kick_even_deepest_mv = $(extreme "$kick_even")
kick_odd_deepest_mv = $(extreme "$kick_odd")
kick_cpu_s = $cpu
EOF
