#!/usr/bin/env bash
# ==============================================================================
# char_bias.sh    bias wake and cold-start settling at one corner
# ==============================================================================
set -euo pipefail

outfile=${1:?usage: char_bias.sh OUTFILE}
: "${LRX_ROOT:?LRX_ROOT is not set}"
: "${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}"
: "${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}"
: "${SIGNOFF_VDD:?SIGNOFF_VDD is not set}"
LRX_STEP=char_bias
source "$LRX_ROOT/benches/lrx_lib.sh"
command -v ngspice >/dev/null || fail "ngspice is not on PATH"
vdd=$SIGNOFF_VDD

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
tx_cm=0.35
iref=25u
ctle_code=${LRX_CTLE:-15}
edge=20e-12
wake_at=20e-9          # pd falls
wake_stop=1e-6
wake_step=0.25e-9
long_stop=150e-6       # a wake that outlasts the short run, and the cold start
long_step=20e-9
ramp=100e-9            # supplies, iref and transmitter from zero
tail_tol=0.01          # share of final current
wake_vcm_tol=0.01      # share of final voltage
cold_tol_mv=5          # VCM and pad common mode

# ------------------------------------------------------------------------------
# Bench circuit
# ------------------------------------------------------------------------------
# The tail outputs drive the blocks' own cells, the CTLE at its code with cal
# clear, the PGA and both summers with the taps at code 0 and their data
# inputs held at 1. The summers drive no slicers. Each block takes its supply
# through its own 0 V source, whose current stands for the block's tails.
bench_net() {
    local supply=$1 pd=$2 tx=$3
    cat <<EOF
Vdd      vdd      0  $supply
Vpd      pd       0  $pd
Iref     vdd      iref  $4
Rchi     vdd      chi   100
Vtx_p    txs_p    0  $tx
Vtx_n    txs_n    0  $tx
Xtx      txs_p txs_n txo_p txo_n lrx_tx
Xch      txo_p txo_n pad_p pad_n lrx_channel
Xterm    pad_p pad_n vcm vdd 0 rx_term mkey={lrxkey(1,2)}
Xbias    iref pd vcm ib_ctle ib_pga ib_sum_e ib_sum_o vdd 0 rx_bias mkey={lrxkey(1,1)}

* block supplies
Vctle    vdd      vdd_ctle  0
Vpga     vdd      vdd_pga   0
Vsum_e   vdd      vdd_sum_e 0
Vsum_o   vdd      vdd_sum_o 0

* blocks
Xctle    pad_p pad_n ctle_p ctle_n $(code_nodes "$ctle_code" 4) 0 ib_ctle pd vdd_ctle 0 rx_ctle mkey={lrxkey(1,3)}
Xpga     ctle_p ctle_n pga_p pga_n ib_pga pd vdd_pga 0 rx_pga mkey={lrxkey(1,4)}
Xsum_e   pga_p pga_n chi 0 chi 0 sum_e_p sum_e_n $(code_nodes 0 6) $(code_nodes 0 6) ib_sum_e pd vdd_sum_e 0 rx_summer mkey={lrxkey(1,5)}
Xsum_o   pga_p pga_n chi 0 chi 0 sum_o_p sum_o_n $(code_nodes 0 6) $(code_nodes 0 6) ib_sum_o pd vdd_sum_o 0 rx_summer mkey={lrxkey(1,6)}
EOF
}

signals="v(vcm) v(pad_p) v(pad_n) i(vctle) i(vpga) i(vsum_e) i(vsum_o)"

# the tail devices' own currents at the settled state, which the start bench
# holds the whole slice's tails to
tail_currents="@n.xctle.ntail_p[ids] @n.xctle.ntail_n[ids] @n.xpga.ntail[ids] @n.xsum_e.ntail[ids] @n.xsum_o.ntail[ids]"

# ------------------------------------------------------------------------------
# Final values
# ------------------------------------------------------------------------------
# The settled state is the operating point with the tails on at full supply.
{
    deck_head "bias, settled state"
    bench_net "{vdd}" 0 $tx_cm $iref
    cat <<EOF
.control
op
print $signals
print $tail_currents
echo lane_done
.endc
.end
EOF
} >bias_final.sp
spice bias_final.sp
final() {
    awk -v n="$1" '$1 == n && $2 == "=" { print $3; found = 1; exit } END { exit !found }' bias_final.log ||
        fail "no settled value of $1 in bias_final.log"
}
vcm_final=$(final 'v(vcm)')
pad_final=$(calc "($(final 'v(pad_p)') + $(final 'v(pad_n)')) / 2")
tails_final="$(final 'i(vctle)') $(final 'i(vpga)') $(final 'i(vsum_e)') $(final 'i(vsum_o)')"

# ------------------------------------------------------------------------------
# Settling time of a run
# ------------------------------------------------------------------------------
# Every signal's last exit from its band is interpolated between the samples
# around it. A signal still outside its band at the stop fails the run.
settle() {
    local file=$1 start=$2 vcm_tol=$3 pad_tol=$4
    awk -v start="$start" -v vf="$vcm_final" -v pf="$pad_final" -v vt="$vcm_tol" -v pt="$pad_tol" \
        -v tails="$tails_final" -v share="$tail_tol" '
        function track(k, x, f, tol,   dev) {
            dev = x - f; if (dev < 0) dev = -dev
            if (dev > tol) { out_t[k] = $1; out_dev[k] = dev; open[k] = 1 }
            else if (open[k]) {
                enter[k] = out_t[k] + ($1 - out_t[k]) * (out_dev[k] - tol) / (out_dev[k] - dev)
                open[k] = 0
            }
        }
        BEGIN {
            split("vcm pad tail_ctle tail_pga tail_sum_e tail_sum_o", name, " ")
            split(tails, tf, " ")
        }
        NR > 1 && $1 >= start {
            track(1, $2, vf, vt)
            track(2, ($3 + $4) / 2, pf, pt)
            for (i = 1; i <= 4; i++) track(2 + i, $(4 + i), tf[i], share * (tf[i] < 0 ? -tf[i] : tf[i]))
            rows++
        }
        END {
            if (rows < 10) { print "too few samples after the start" > "/dev/stderr"; exit 1 }
            worst = 0
            for (k = 1; k <= 6; k++) {
                if (open[k]) { print name[k] " is still outside its band at the stop" > "/dev/stderr"; exit 1 }
                t = (k in enter) ? enter[k] - start : 0
                if (t > worst) worst = t
                printf "%s %.6g\n", name[k], t
            }
            printf "all %.6g\n", worst
        }' "$file"
}

# a transient of the bench with its waveforms in NAME.txt
# Gear integration is used because trapezoidal steps of 1 ns and more leave a
# false tail of about 0.5 mV and 130 ns on a mirror diode that turns on.
bench_run() {
    local name=$1 title=$2 stop=$3 step=$4; shift 4
    {
        deck_head "$title"
        bench_net "$@"
        cat <<EOF
.option method=gear
.tran $step $stop 0 $step
.control
save $signals
run
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata $name.txt $signals
echo lane_done
.endc
.end
EOF
    } >$name.sp
    spice $name.sp
    reached $name.txt "$stop"
}

# ------------------------------------------------------------------------------
# Wake
# ------------------------------------------------------------------------------
# VCM and the board capacitors start from their pd state at the operating
# point. A wake still unsettled at the short run's stop is run again longer.
pd_wave="pwl(0 {vdd} $wake_at {vdd} $(calc "$wake_at + $edge") 0)"
pd_mid=$(calc "$wake_at + $edge / 2")
wake_tol=$(calc "$wake_vcm_tol * $vcm_final")
pad_wake_tol=$(calc "$wake_vcm_tol * $pad_final")
bench_run bias_wake "bias, wake from pd" $wake_stop $wake_step "{vdd}" "$pd_wave" $tx_cm $iref
if ! settle bias_wake.txt "$pd_mid" "$wake_tol" "$pad_wake_tol" >wake_settle.txt 2>wake_short.txt; then
    echo "char_bias: $(cat wake_short.txt), so the wake runs to $long_stop s" >&2
    bench_run bias_wake_long "bias, long wake from pd" $long_stop $long_step "{vdd}" "$pd_wave" $tx_cm $iref
    settle bias_wake_long.txt "$pd_mid" "$wake_tol" "$pad_wake_tol" >wake_settle.txt ||
        fail "the wake did not settle within $long_stop s"
fi

# ------------------------------------------------------------------------------
# Cold start
# ------------------------------------------------------------------------------
# Supplies, iref and the transmitter rise together from zero, so the board
# capacitors start with no charge. The tails run from the start. Each ramp is
# written as ramp_pieces straight pieces, whose corners are breakpoints that
# keep the steps short while the devices turn on: as one piece, the 20 ns step
# found no converging step near 0.18 V of supply at ss and -10 C.
ramp_pieces=10
ramp_wave() {
    local value=${1#\{} k wave="pwl(0 0"
    value=${value%\}}
    for (( k = 1; k <= ramp_pieces; k++ )); do
        wave+=" $(calc "$ramp * $k / $ramp_pieces") {($value)*$k/$ramp_pieces}"
    done
    echo "$wave)"
}
cold_tol=$(calc "$cold_tol_mv / 1000")
bench_run bias_cold "bias, cold start" $long_stop $long_step "$(ramp_wave "{vdd}")" 0 \
    "$(ramp_wave $tx_cm)" "$(ramp_wave $iref)"
settle bias_cold.txt 0 "$cold_tol" "$cold_tol" >cold_settle.txt ||
    fail "the cold start did not settle within $long_stop s"

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
figure() {
    awk -v n="$1" -v s="$3" '$1 == n { printf "%.5g", $2 * s; found = 1 } END { exit !found }' "$2" ||
        fail "no settling time of $1 in $2"
}
bias_settle_ns=$(figure all wake_settle.txt 1e9)
cold_settle_us=$(figure all cold_settle.txt 1e6)
printf 'bias_settle_ns %s\ncold_settle_us %s\n' "$bias_settle_ns" "$cold_settle_us" >"$outfile"

# The floor is the pad settling behind an ideal VCM: the board capacitors
# charge through the terminations and the transmitter's 50 ohm and the
# channel's 1 ohm per side.
rscale=$(awk '$1 == ".param" && $2 ~ /^rscale=/ { sub(/^rscale=/, "", $2); print $2 }' "$SIGNOFF_HEADER")
[ -n "$rscale" ] || fail "no rscale in $SIGNOFF_HEADER"
floor_us=$(calc "(25 * $rscale + 25.5) * 200e-9 * 1e6 * log(($pad_final - $tx_cm) * 25 * $rscale / (25 * $rscale + 25.5) / $cold_tol)")

cat <<EOF
bias_settle_ns = $bias_settle_ns
cold_settle_us = $cold_settle_us
cold_tolerance_mv = $cold_tol_mv
vcm_final_mv = $(calc "1000 * $vcm_final")
pad_cm_final_mv = $(calc "1000 * $pad_final")
cold_floor_us = $floor_us
EOF
for signal in vcm pad tail_ctle tail_pga tail_sum_e tail_sum_o; do
    echo "wake_${signal}_ns = $(figure $signal wake_settle.txt 1e9)"
done
for signal in vcm pad tail_ctle tail_pga tail_sum_e tail_sum_o; do
    echo "cold_${signal}_us = $(figure $signal cold_settle.txt 1e6)"
done
