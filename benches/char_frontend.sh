#!/usr/bin/env bash
# ==============================================================================
# char_frontend.sh    front-end parameters of the model at one corner
# ==============================================================================
set -euo pipefail

LRX_ROOT=${LRX_ROOT:?LRX_ROOT is not set}
LRX_STEP=frontend
source "$LRX_ROOT/benches/lrx_lib.sh"

out=${1:?usage: char_frontend.sh OUTFILE [full|lane|extra]}
scope=${2:-full}
case "$scope" in full|lane|extra) ;; *) fail "scope '$scope' is not full, lane or extra" ;; esac
: "${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}" "${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}"
vdd=${SIGNOFF_VDD:?SIGNOFF_VDD is not set}
meas=${LRX_MEAS:?LRX_MEAS is not set}
[ -x "$meas" ] || fail "no measurement tool at $meas (build it with 'make tools')"
command -v ngspice >/dev/null || fail "ngspice is not on PATH"

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
ui=80e-12
edge=33.3e-12          # 0-100 % ramp, as the lane's transmitter
swing=0.225            # per side, open circuit
tx_cm=0.35
ctle_code=${LRX_CTLE:-15}
dt=2.5e-12             # fe_dt_ps
fir_taps=120           # 300 ps of response
fir_ridge=1e-6
fir_smooth=1e-2
lead=0.2e-9            # zero differential at the pads before the first bit
arrival=1.2e-9         # transmitter to pads, with margin for the line's 0.9 ns
pulse_length=4.4e-9    # arrival and 40 UI of tail
small_swing=0.0225     # a tenth of the full swing, for the small-signal fit
small_seed=3
small_bits=64          # 32 left the FIR tail undetermined with mismatch on (tail 0.26 at tt)
check_seed=5
check_bits=127         # one PRBS7 period
dc_span=0.3            # pad differential sweep, either side; flat beyond
dc_step=0.01
tap_code=16            # one code bit, so a power of two
noise_from=1e6         # integration band of the output noise
noise_to=12.5e9
tap_edge=10e-12        # slicer output edge at the tap inputs
tran_max=2.5e-12       # largest time step
check_max=5e-12        # largest time step of the PRBS7 run
cal_max=10e-12         # largest time step of the cal-set run, feedthrough within 0.01 mV of 5 ps

# ------------------------------------------------------------------------------
# Netlist pieces
# ------------------------------------------------------------------------------
# The code and data ties pass through 100 ohm, as a logic driver would. Tied
# straight to an ideal source, the switch gates stalled the first time step at
# ff.
sources() {
    cat <<EOF
Vdd vdd 0 {vdd}
Vchi chi_source 0 {vdd}
Rchi chi_source chi 100
Iref vdd iref 25u
EOF
}

# Receiver chain from the pads to both summers, each loaded by its data and
# error slicers. The slicer clocks are held low, so their inputs present the
# reset-phase load that the summers drive up to each sampling instant.
# Arguments: h1 code nodes, h2 code nodes, the tap data inputs d1 and d2 of
# both summers, 'slicers' or 'no slicers', and the CTLE's cal node.
chain() {
    local h1=$1 h2=$2 d1=$3 d2=$4 load=${5:-slicers} cal=${6:-0}
    cat <<EOF
Xbias  iref 0 vcm ib_ctle ib_pga ib_sum_e ib_sum_o vdd 0 rx_bias mkey={lrxkey(1,1)}
Xterm  pad_p pad_n vcm vdd 0 rx_term mkey={lrxkey(1,2)}
Xctle  pad_p pad_n ctle_p ctle_n $(code_nodes "$ctle_code" 4) $cal ib_ctle 0 vdd 0 rx_ctle mkey={lrxkey(1,3)}
Xpga   ctle_p ctle_n pga_p pga_n ib_pga 0 vdd 0 rx_pga mkey={lrxkey(1,4)}
Xsum_e pga_p pga_n $d1 $d2 sum_e_p sum_e_n $h1 $h2 ib_sum_e 0 vdd 0 rx_summer mkey={lrxkey(1,5)}
Xsum_o pga_p pga_n $d1 $d2 sum_o_p sum_o_n $h1 $h2 ib_sum_o 0 vdd 0 rx_summer mkey={lrxkey(1,6)}
EOF
    [ "$load" = slicers ] || return 0
    cat <<EOF
Xslc_de sum_e_p sum_e_n 0 de_p de_n $(code_nodes 0 6) $(code_nodes 0 6) vdd 0 rx_slicer mkey={lrxkey(1,7)}
Xslc_do sum_o_p sum_o_n 0 do_p do_n $(code_nodes 0 6) $(code_nodes 0 6) vdd 0 rx_slicer mkey={lrxkey(1,8)}
Xslc_ee sum_e_p sum_e_n 0 ee_p ee_n $(code_nodes 0 6) $(code_nodes 0 6) vdd 0 rx_slicer mkey={lrxkey(1,9)}
Xslc_eo sum_o_p sum_o_n 0 eo_p eo_n $(code_nodes 0 6) $(code_nodes 0 6) vdd 0 rx_slicer mkey={lrxkey(1,10)}
EOF
}

# taps at code 0 with their data inputs held at 1
taps_off() { chain "$(code_nodes 0 6)" "$(code_nodes 0 6)" "chi 0" "chi 0"; }

# Pads driven differentially from VCM through 50 ohm per side. The gain makes
# up for the divider with the termination, so the pads see about vdiff.
pad_drive() {
    cat <<EOF
Vdiff diff 0 dc 0 ac 1
Esrc_p src_p vcm diff 0 {(1+rscale)/(2*rscale)}
Esrc_n src_n vcm diff 0 {-(1+rscale)/(2*rscale)}
Rsrc_p src_p pad_p 50
Rsrc_n src_n pad_n 50
EOF
}

# the transmitter and channel from a pattern file
transmitter() {
    cat <<EOF
.include $1
Xtx txs_p txs_n txo_p txo_n lrx_tx
Xch txo_p txo_n pad_p pad_n lrx_channel
EOF
}

# The trim plates of the idle slicers float at DC, so every node gets a
# 1 Tohm shunt. With the slicers in the deck the operating point goes straight
# to source stepping, because the direct attempt and gmin stepping both passed
# through singular matrices at ss and ff. KLU with gear integration runs the
# transients, where KLU with trapezoidal steps stalled at ff. KLU also runs
# the DC sweeps: with the summer's 625 ohm load the default solver lost the
# path-offset sweep at ff (timestep too small at the bias reference), while
# KLU passes through singular matrices in gmin stepping and ends at tt, ss
# and ff, at tt within a few nanovolts of the default solver's sweep. The
# default solver runs the noise analysis, which KLU breaks.
# The static deck skips the direct attempt, which failed wherever its sweeps
# needed a full operating point. Its results are unchanged at tt, ss and ff,
# with 15 % fewer iterations at tt.
solver=".option klu method=gear rshunt=1e12 noopiter gminsteps=0"
dc_solver=".option klu rshunt=1e12"
# The static deck runs the default solver at every corner. At ff with the
# CTLE's shared load KLU lost single points of its tap and path sweeps (time
# step too small at the bias reference), and the default solver passes every
# sweep there and agrees with KLU within 12 uV at tt and ss (design note 20.6).
static_solver=".option rshunt=1e12 noopiter"
noise_solver=".option rshunt=1e12 noopiter gminsteps=0"

# A transient of the chain from a transmitter pattern: deck NAME.sp, the
# vectors given written to NAME.txt, checked against the stop time. The
# command after the vectors writes the chain.
chain_tran() {
    local name=$1 title=$2 pattern=$3 stop=$4 max_step=$5 vectors=$6
    shift 6
    {
        deck_head "$title"
        sources
        transmitter "$pattern"
        "$@"
        cat <<EOF
$solver
.tran 1p $stop 0 $max_step
.control
save $vectors
run
$(wave_out)
wrdata $name.txt $vectors
echo lane_done
.endc
.end
EOF
    } >"$name.sp"
    spice "$name.sp"
    reached "$name.txt" "$stop"
}

# ------------------------------------------------------------------------------
# Checks of the model's parameters
# ------------------------------------------------------------------------------
# Only the model bench prints these checks, so the lane leaves them out. The
# model bench runs them with the rest ('full'), or on the parameters and pad
# pulse of a lane-scope run ('extra').
check_stop=$(calc "$lead + $check_bits * $ui")
check_from=$(calc "$lead + $arrival")

prbs_checks() {
    local params=$1

    # full-swing PRBS7 through the chain, taps off
    "$meas" prbs --seed $check_seed --bits $check_bits --ui $ui --edge $edge --lead $lead \
        --amp $swing --cm $tx_cm --node-p txs_p --node-n txs_n \
        --deck check_tx.inc --bits-out check_bits.txt >/dev/null || fail "PRBS7 pattern failed"
    chain_tran check "full-swing PRBS7, taps off" check_tx.inc "$check_stop" "$check_max" \
        "v(pad_p) v(pad_n) v(sum_e_p) v(sum_e_n) v(sum_o_p) v(sum_o_n)" taps_off

    # The sum of shifted pulses must match the pads within 5 mV, 2 % of the
    # 225 mV that the pads reach on long runs.
    "$meas" superpose --pulse pad_pulse.txt --bits check_bits.txt --lead $lead --ui $ui \
        --wave check.txt --col 'v(pad_p)' --neg 'v(pad_n)' --from "$check_from" --to "$check_stop" --step $dt \
        >superpose.txt || fail "the pulse superposition check failed"
    awk -v e="$(value error_worst_mv superpose.txt)" 'BEGIN { exit !(e < 5 && e > -5) }' ||
        fail "the sum of pad pulses misses the PRBS7 pads by $(value error_worst_mv superpose.txt) mV, more than 5 mV"

    # sampling instants at the transistor output's best phase, from its own
    # cursor fit, every bit after the window opens
    "$meas" pulse --wave check.txt --col 'v(sum_e_p)' --neg 'v(sum_e_n)' --bits check_bits.txt \
        --lead $lead --ui $ui --from "$check_from" --to "$check_stop" --taps 20 --step 1e-12 >check_pulse.txt ||
        fail "cursor fit of the PRBS7 run failed"
    main=$(value main_index check_pulse.txt); phase=$(value tau_ps check_pulse.txt)
    awk -v l="$lead" -v u="$ui" -v m="$main" -v p="$phase" -v from="$check_from" -v to="$check_stop" '
        { t = l + (NR - 1 + m) * u + p * 1e-12; if (t >= from && t <= to) printf "%.12g %d\n", t, $1 }' check_bits.txt >check_instants.txt
    "$meas" fir-check --wave check.txt --in 'v(pad_p)' --in-neg 'v(pad_n)' --col 'v(sum_e_p)' --neg 'v(sum_e_n)' \
        --params "$params" --samples check_instants.txt --offset "$(calc "($h1_zero + $h2_zero + $data_even) / 1000")" >model_check.txt ||
        fail "the model check failed"

    # the odd summer against its own table, at the same instants
    awk '$1 == "dc_out_mv" { next }
         $1 == "dc_out_odd_mv" { sub(/^dc_out_odd_mv/, "dc_out_mv"); odd = $0; next }
         { print }
         END { if (odd == "") exit 1; print odd }' "$params" >check_odd.params ||
        fail "$params holds no odd summer table"
    "$meas" fir-check --wave check.txt --in 'v(pad_p)' --in-neg 'v(pad_n)' --col 'v(sum_o_p)' --neg 'v(sum_o_n)' \
        --params check_odd.params --samples check_instants.txt --offset "$(calc "($h1_zero + $h2_zero + $data_odd) / 1000")" >model_check_odd.txt ||
        fail "the model check of the odd summer failed"

    # With cal set the CTLE's tail current runs through the dummy pair, so the
    # summer outputs must hold their cal-mode offset while data reaches the
    # pads. Whatever of the data still passes would move the point that
    # calibration finds.
    chain_tran cal_data "full-swing PRBS7 with cal set" check_tx.inc "$check_stop" "$cal_max" \
        "v(sum_e_p) v(sum_e_n) v(sum_o_p) v(sum_o_n)" \
        chain "$(code_nodes 0 6)" "$(code_nodes 0 6)" "chi 0" "chi 0" slicers chi
    cal_feedthrough=$(awk -v from="$check_from" 'NR > 1 && $1 >= from {
            e = 1000 * ($2 - $3); o = 1000 * ($4 - $5); n++
            if (n == 1 || e < e_low) e_low = e; if (n == 1 || e > e_high) e_high = e
            if (n == 1 || o < o_low) o_low = o; if (n == 1 || o > o_high) o_high = o }
        END { if (n < 100) exit 1; a = e_high - e_low; b = o_high - o_low; printf "%.4f", (a > b) ? a : b }' cal_data.txt) ||
        fail "the cal-set PRBS7 run left too few samples after $check_from s"
}

check_figures() {
    cat <<FIGURES
pad_pulse_error_rms_mv = $(value error_rms_mv superpose.txt)
pad_pulse_error_worst_mv = $(value error_worst_mv superpose.txt)
frontend_fit_error_mv = $(value error_rms_mv model_check.txt)
frontend_fit_error_worst_mv = $(value error_worst_mv model_check.txt)
frontend_fit_signal_rms_mv = $(value signal_rms_mv model_check.txt)
frontend_fit_error_pct = $(calc "100 * $(value error_rms_mv model_check.txt) / $(value signal_rms_mv model_check.txt)")
frontend_fit_samples = $(value samples model_check.txt)
frontend_fit_error_odd_mv = $(value error_rms_mv model_check_odd.txt)
frontend_fit_error_odd_pct = $(calc "100 * $(value error_rms_mv model_check_odd.txt) / $(value signal_rms_mv model_check_odd.txt)")
cal_feedthrough_mvpp = $cal_feedthrough
FIGURES
}

if [ "$scope" = extra ]; then
    [ -s "$out" ] && [ -s pad_pulse.txt ] || fail "the checks need $out and pad_pulse.txt of a lane-scope run"
    h1_zero=$(awk '$1 == "tap1_zero_mv" && NF == 2 { print $2 }' "$out")
    h2_zero=$(awk '$1 == "tap2_zero_mv" && NF == 2 { print $2 }' "$out")
    data_even=$(awk '$1 == "path_offset_data_mv" && NF == 3 { print $2 }' "$out")
    data_odd=$(awk '$1 == "path_offset_data_mv" && NF == 3 { print $3 }' "$out")
    [ -n "$h1_zero" ] && [ -n "$h2_zero" ] && [ -n "$data_even" ] && [ -n "$data_odd" ] ||
        fail "$out lacks the tap zeros or the data-mode path offsets"
    prbs_checks "$out"
    check_figures
    children_cpu_s checks_cpu_s
    echo "frontend_checks_cpu_s = $checks_cpu_s"
    exit 0
fi

# ------------------------------------------------------------------------------
# 1 Pad pulse
# ------------------------------------------------------------------------------
# One bit at +swing from bit_start, zero differential before and after, into
# the termination with the CTLE as load and the PGA behind it.
bit_start=0.1e-9
pulse_stop=$(calc "$bit_start + $pulse_length")
cat >pulse_tx.inc <<EOF
Vtx_p txs_p 0 pwl(0 $tx_cm $bit_start $tx_cm $(calc "$bit_start + $edge") $(calc "$tx_cm + $swing")
+ $(calc "$bit_start + $ui") $(calc "$tx_cm + $swing") $(calc "$bit_start + $ui + $edge") $tx_cm)
Vtx_n txs_n 0 pwl(0 $tx_cm $bit_start $tx_cm $(calc "$bit_start + $edge") $(calc "$tx_cm - $swing")
+ $(calc "$bit_start + $ui") $(calc "$tx_cm - $swing") $(calc "$bit_start + $ui + $edge") $tx_cm)
EOF
{
    deck_head "pad pulse, one bit"
    sources
    transmitter pulse_tx.inc
    cat <<EOF
Xbias  iref 0 vcm ib_ctle ib_pga ib_sum_e ib_sum_o vdd 0 rx_bias mkey={lrxkey(1,1)}
Xterm  pad_p pad_n vcm vdd 0 rx_term mkey={lrxkey(1,2)}
Xctle  pad_p pad_n ctle_p ctle_n $(code_nodes "$ctle_code" 4) 0 ib_ctle 0 vdd 0 rx_ctle mkey={lrxkey(1,3)}
Xpga   ctle_p ctle_n pga_p pga_n ib_pga 0 vdd 0 rx_pga mkey={lrxkey(1,4)}
$solver
.tran 1p $pulse_stop 0 $tran_max
.control
save v(pad_p) v(pad_n)
run
$(wave_out)
wrdata pulse_run.txt v(pad_p) v(pad_n)
echo lane_done
.endc
.end
EOF
} >pulse.sp
spice pulse.sp
reached pulse_run.txt "$pulse_stop"

# sampled on the model's grid from the bit's start, less the level before
# the pulse arrives
count=$(awk -v l="$pulse_length" -v d="$dt" 'BEGIN { printf "%d", l / d + 1e-6 }')
awk -v s="$bit_start" -v d="$dt" -v n="$count" 'BEGIN { for (i = 0; i <= n; i++) printf "%.12g %d\n", s + i * d, i }' >pulse_times.txt
"$meas" sample --wave pulse_run.txt --col 'v(pad_p)' --neg 'v(pad_n)' --times pulse_times.txt >pulse_samples.txt ||
    fail "sampling the pad pulse failed"
awk -v d="$dt" -v a="$arrival" '
    $1 == "sample" { v[$3] = $4; n = $3 + 1 }
    END {
        quiet = int(0.5 * a / d)
        for (i = 0; i < quiet; i++) base += v[i]
        base /= quiet
        print "time pad"
        for (i = 0; i < n; i++) printf "%.6e %.9e\n", i * d, v[i] - base
    }' pulse_samples.txt >pad_pulse.txt
[ "$(wc -l <pad_pulse.txt)" -eq $(( count + 2 )) ] || fail "pad_pulse.txt holds $(wc -l <pad_pulse.txt) lines, not $(( count + 2 ))"
pulse_peak=$(awk 'NR > 1 && $2 > p { p = $2 } END { printf "%.6g", 1000 * p }' pad_pulse.txt)

# ------------------------------------------------------------------------------
# 2 Small-signal response, taps off
# ------------------------------------------------------------------------------
"$meas" prbs --seed $small_seed --bits $small_bits --ui $ui --edge $edge --lead $lead \
    --amp $small_swing --cm $tx_cm --node-p txs_p --node-n txs_n \
    --deck small_tx.inc --bits-out small_bits.txt >/dev/null || fail "small-signal pattern failed"
small_stop=$(calc "$lead + $small_bits * $ui")
chain_tran small "small-signal response, taps off" small_tx.inc "$small_stop" "$tran_max" \
    "v(pad_p) v(pad_n) v(sum_e_p) v(sum_e_n)" taps_off
"$meas" fir --wave small.txt --in 'v(pad_p)' --in-neg 'v(pad_n)' --col 'v(sum_e_p)' --neg 'v(sum_e_n)' \
    --step $dt --taps $fir_taps --ridge $fir_ridge --smooth $fir_smooth --from "$(calc "$lead + $arrival")" --to "$small_stop" \
    --out fir_params.txt >fir.txt || fail "FIR fit failed"
fir_gain=$(value gain fir.txt)
awk -v g="$fir_gain" 'BEGIN { exit !(g > 0) }' || fail "small-signal DC gain $fir_gain is not positive: the chain inverts"
awk -v r="$(value tail_ratio fir.txt)" 'BEGIN { exit !(r < 0.05) }' ||
    fail "the FIR's last taps hold $(value tail_ratio fir.txt) of its peak: $fir_taps taps do not hold the response"

# ------------------------------------------------------------------------------
# 3 DC transfer, path offsets, tap weights and noise
# ------------------------------------------------------------------------------
# The code bits are sources here. Both tap data inputs hang from one bit
# source through series sources of their own, so a sweep can flip either tap
# alone or both together. Their complements follow by controlled sources.
code_sources() {
    local bit
    for (( bit = 5; bit >= 0; bit-- )); do
        echo "Vh1_$bit h1_$bit 0 0"
        echo "Vh2_$bit h2_$bit 0 0"
    done
    cat <<EOF
Vbit data 0 {vdd}
Vd1 d1_p data 0
Vd2 d2_p data 0
Ed1_n d1_n 0 vdd d1_p 1
Ed2_n d2_n 0 vdd d2_p 1
EOF
}

# each tap's data input flipped from 1 to 0, at code 0 and at tap_code
(( tap_code > 0 && (tap_code & (tap_code - 1)) == 0 )) || fail "tap_code $tap_code is not a power of two"
tap_sweep() {
    local tap=$1 bit
    bit=$(awk -v c=$tap_code 'BEGIN { b = 0; while (2 ^ (b + 1) <= c) b++; print b }')
    cat <<EOF
dc vd${tap#h} -$vdd 0 $vdd v${tap}_$bit 0 $vdd $vdd
let y = v(sum_e_p) - v(sum_e_n)
let d = v(d${tap#h}_p) - v(d${tap#h}_n)
let code = v(${tap}_$bit)
wrdata tap_$tap.txt y d code
EOF
}

# The slicer inputs draw no DC current, so the slicers stay out of this deck.
# The path offsets are the operating points at zero pad differential with
# cal set and clear, each with the tap data inputs at 1 and at 0.
static_deck() {
    local solver=$1
    {
        deck_head "DC transfer, path offsets and tap weights"
        sources
        pad_drive
        code_sources
        echo "Vcal cal 0 0"
        chain "h1_5 h1_4 h1_3 h1_2 h1_1 h1_0" "h2_5 h2_4 h2_3 h2_2 h2_1 h2_0" "d1_p d1_n" "d2_p d2_n" "no slicers" cal
        cat <<EOF
$solver
.control
$(wave_out)
$(tap_sweep h1)
$(tap_sweep h2)

dc vbit 0 $vdd $vdd vcal 0 $vdd $vdd
let even = v(sum_e_p) - v(sum_e_n)
let odd = v(sum_o_p) - v(sum_o_n)
let pad = v(pad_p) - v(pad_n)
let cal = v(cal)
wrdata path.txt even odd pad cal

dc vdiff -$dc_span $dc_span $dc_step vbit 0 $vdd $vdd
let pad = v(pad_p) - v(pad_n)
let out = v(sum_e_p) - v(sum_e_n)
let data = v(d1_p) + v(d2_p)
let outo = v(sum_o_p) - v(sum_o_n)
wrdata dc.txt pad out data outo
echo lane_done
.endc
.end
EOF
    } >static.sp
}

static_deck "$static_solver"
spice static.sp

{
    deck_head "noise at the summer output"
    sources
    pad_drive
    taps_off
    cat <<EOF
$noise_solver
.control
noise v(sum_e_p, sum_e_n) vdiff dec 20 $noise_from $noise_to
let onoise_mv = 1000 * onoise_total
echo "noise_out_mv = \$&onoise_mv"
echo lane_done
.endc
.end
EOF
} >noise.sp
spice noise.sp

# half the output step of a data flip, in mV, at code 0 and at tap_code
for tap in h1 h2; do
    read -r zero high < <(awk -v v=$vdd '
        NR > 1 && NF == 4 { c = ($4 > v / 2); d = ($3 > 0); y[c, d] = 1000 * $2; n[c, d]++ }
        END {
            for (c = 0; c <= 1; c++) for (d = 0; d <= 1; d++) if (n[c, d] != 1) exit 1
            printf "%.9g %.9g\n", (y[0, 1] - y[0, 0]) / 2, (y[1, 1] - y[1, 0]) / 2 }' tap_$tap.txt) ||
        fail "tap_$tap.txt does not hold each code and data state once"
    declare "${tap}_zero=$zero"
    declare "${tap}_per_code=$(calc "($high - $zero) / $tap_code")"
done
awk -v a="$h1_per_code" -v b="$h2_per_code" 'BEGIN { exit !(a * a > 1e-4 && b * b > 1e-4) }' ||
    fail "tap weights $h1_per_code and $h2_per_code mV per code are too small to use"

# The code-0 part of both taps is odd in their data inputs, so the mean of the
# sweeps with both inputs at 1 and both at 0 is the chain alone.
points=$(awk -v s=$dc_span -v d=$dc_step 'BEGIN { printf "%d", 2 * s / d + 1.5 }')
rm -f dc_high.txt dc_low.txt
awk -v v=$vdd 'NR > 1 && NF == 5 { print > (($4 > v) ? "dc_high.txt" : "dc_low.txt") }' dc.txt
for file in dc_high.txt dc_low.txt; do
    [ -f $file ] && [ "$(wc -l <$file)" -eq "$points" ] || fail "$file does not hold the $points points of the sweep"
done
# columns: pad, even summer, the sweeps' disagreement at the pads, odd summer
paste dc_high.txt dc_low.txt | awk '{ printf "%.6f %.6f %.6f %.6f\n", 500 * ($2 + $7), 500 * ($3 + $8), 1000 * ($2 - $7), 500 * ($5 + $10) }' >dc_table.txt
awk '{ if ($3 > 0.01 || $3 < -0.01) bad = 1; if (NR > 1 && !($1 > last)) bad = 2; last = $1 }
     END { exit bad }' dc_table.txt || fail "the two DC sweeps disagree at the pads or the pad differential does not rise"

# path offsets, cal clear and set, even and odd summer, in mV
read -r data_even data_odd cal_even cal_odd < <(awk -v v=$vdd '
    NR > 1 && NF == 5 {
        if ($4 * $4 > 1e-12) bad = 1
        c = ($5 > v / 2); e[c] += 500 * $2; o[c] += 500 * $3; n[c]++ }
    END {
        if (bad || n[0] != 2 || n[1] != 2) exit 1
        printf "%.6f %.6f %.6f %.6f\n", e[0], o[0], e[1], o[1] }' path.txt) ||
    fail "path.txt does not hold two points each with cal set and clear at zero pad differential"

# The front end's FIR and DC table carry no offset, because the model adds
# path_offset_data_mv to them. The FIR fit takes its offset as an unknown of
# its own, and the DC table is shifted by its value at zero pad differential,
# which the operating point must confirm.
# Each summer has a table of its own: with mismatch on, their tails, and so
# their swings, differ (design note 13.20).
table_zero() {
    awk -v c=$1 '{ x[NR] = $1; y[NR] = $c } END {
        for (i = 1; i < NR; i++) if (x[i] <= 0 && x[i + 1] > 0) {
            printf "%.6f", y[i] + (y[i + 1] - y[i]) * (0 - x[i]) / (x[i + 1] - x[i]); exit } }' dc_table.txt
}
dc_zero=$(table_zero 2); dc_zero_odd=$(table_zero 4)
[ -n "$dc_zero" ] && [ -n "$dc_zero_odd" ] || fail "the DC table does not cross zero pad differential"
awk -v a="$dc_zero" -v b="$data_even" 'BEGIN { d = a - b; exit !(d * d < 0.01) }' ||
    fail "the DC table reads $dc_zero mV at zero pad differential where the even operating point reads $data_even mV"
awk -v a="$dc_zero_odd" -v b="$data_odd" 'BEGIN { d = a - b; exit !(d * d < 0.01) }' ||
    fail "the DC table reads $dc_zero_odd mV at zero pad differential where the odd operating point reads $data_odd mV"
dc_in=$(awk '{ printf " %.4f", $1 }' dc_table.txt)
dc_out=$(awk -v z="$dc_zero" '{ printf " %.4f", $2 - z }' dc_table.txt)
dc_out_odd=$(awk -v z="$dc_zero_odd" '{ printf " %.4f", $4 - z }' dc_table.txt)
# slope through the points either side of zero
dc_gain=$(awk '{ x[NR] = $1; y[NR] = $2 } END {
        for (i = 1; i < NR; i++) if (x[i] < 0 && x[i + 1] >= 0) { a = i - 1; b = i + 2 }
        printf "%.6g", (y[b] - y[a]) / (x[b] - x[a]) }' dc_table.txt)
dc_swing=$(awk 'NR == 1 { lo = $2 } { hi = $2 } END { printf "%.6g", hi - lo }' dc_table.txt)
dc_swing_odd=$(awk 'NR == 1 { lo = $4 } { hi = $4 } END { printf "%.6g", hi - lo }' dc_table.txt)

noise=$(awk '$1 == "noise_out_mv" && $2 == "=" { print $3; exit }' noise.log)
[ -n "$noise" ] || fail "the noise analysis printed no total"
awk -v n="$noise" 'BEGIN { exit !(n > 0) }' || fail "noise total $noise mV is not positive"

# ------------------------------------------------------------------------------
# 4 Tap settling
# ------------------------------------------------------------------------------
# h1 at tap_code switches its data input from 0 to 1 at step_at; the output's
# settling is timed from the input's midpoint.
step_at=0.05e-9
tau_stop=$(calc "$step_at + 0.15e-9")
{
    deck_head "tap settling"
    sources
    pad_drive
    echo "Vd1_p d1_p 0 pwl(0 0 $step_at 0 $(calc "$step_at + $tap_edge") {vdd})"
    echo "Vd1_n d1_n 0 pwl(0 {vdd} $step_at {vdd} $(calc "$step_at + $tap_edge") 0)"
    chain "$(code_nodes $tap_code 6)" "$(code_nodes 0 6)" "d1_p d1_n" "chi 0"
    cat <<EOF
$solver
.tran 1p $tau_stop 0 1p
.control
save v(sum_e_p) v(sum_e_n) v(d1_p) v(d1_n)
run
$(wave_out)
wrdata settle.txt v(sum_e_p) v(sum_e_n) v(d1_p) v(d1_n)
echo lane_done
.endc
.end
EOF
} >settle.sp
spice settle.sp
reached settle.txt "$tau_stop"
"$meas" crossing --wave settle.txt --col 'v(d1_p)' --neg 'v(d1_n)' --level 0 --after 0 >settle_input.txt ||
    fail "the tap input never switched"
printf '%s start\n%s end\n' "$step_at" "$tau_stop" >settle_times.txt
"$meas" sample --wave settle.txt --col 'v(sum_e_p)' --neg 'v(sum_e_n)' --times settle_times.txt >settle_levels.txt || fail "reading the settled levels failed"
start_level=$(awk '$1 == "sample" && $3 == "start" { print $4 }' settle_levels.txt)
end_level=$(awk '$1 == "sample" && $3 == "end" { print $4 }' settle_levels.txt)
awk -v a="$start_level" -v b="$end_level" 'BEGIN { d = b - a; exit !(d * d > 1e-6) }' ||
    fail "the summer output moved less than 1 mV when the tap switched"
settle_time() {
    "$meas" crossing --wave settle.txt --col 'v(sum_e_p)' --neg 'v(sum_e_n)' \
        --level "$(calc "$start_level + $1 * ($end_level - $start_level)")" --after "$step_at" >settle_cross.txt ||
        fail "the summer output never reached $1 of its step"
    calc "1e12 * ($(value time settle_cross.txt) - $(value time settle_input.txt))"
}
tap_tau=$(settle_time 0.632120559)
tap_settle90=$(settle_time 0.9)

# ------------------------------------------------------------------------------
# 5 Parameters of the model
# ------------------------------------------------------------------------------
{
    cat fir_params.txt
    echo "dc_in_mv$dc_in"
    echo "dc_out_mv$dc_out"
    echo "dc_out_odd_mv$dc_out_odd"
    echo "tap1_mv_per_code $h1_per_code"
    echo "tap1_zero_mv $h1_zero"
    echo "tap2_mv_per_code $h2_per_code"
    echo "tap2_zero_mv $h2_zero"
    echo "tap_tau_ps $tap_tau"
    echo "noise_mv_rms $noise"
    echo "path_offset_cal_mv $cal_even $cal_odd"
    echo "path_offset_data_mv $data_even $data_odd"
} >"$out.tmp"
mv "$out.tmp" "$out"

# ------------------------------------------------------------------------------
# 7 Summer compression, taps off
# ------------------------------------------------------------------------------
# Each summer is driven alone from ideal sources about the PGA's own output
# common mode, so the PGA's compression stays out of the figure. The chain in
# front only sets that common mode, with zero differential at the pads.
# The sweep runs out from zero in two halves, because an operating point
# taken at the far end failed at tt (timestep too small at chi).
summer_span=0.4        # summer input differential, either side
summer_step=0.005
{
    deck_head "DC transfer of the summers alone, taps off"
    sources
    cat <<EOF
Vpad pad_p pad_n 0
Rpad pad_n 0 1e9
Xbias  iref 0 vcm ib_ctle ib_pga ib_sum_e ib_sum_o vdd 0 rx_bias mkey={lrxkey(1,1)}
Xterm  pad_p pad_n vcm vdd 0 rx_term mkey={lrxkey(1,2)}
Xctle  pad_p pad_n ctle_p ctle_n $(code_nodes "$ctle_code" 4) 0 ib_ctle 0 vdd 0 rx_ctle mkey={lrxkey(1,3)}
Xpga   ctle_p ctle_n pga_p pga_n ib_pga 0 vdd 0 rx_pga mkey={lrxkey(1,4)}
Esum_cm sum_cm 0 vol='(v(pga_p) + v(pga_n)) / 2'
Vsum_in sum_in 0 0
Esum_p sum_in_p sum_cm vol='v(sum_in) / 2'
Esum_n sum_in_n sum_cm vol='-v(sum_in) / 2'
Xsum_e sum_in_p sum_in_n chi 0 chi 0 sum_e_p sum_e_n $(code_nodes 0 6) $(code_nodes 0 6) ib_sum_e 0 vdd 0 rx_summer mkey={lrxkey(1,5)}
Xsum_o sum_in_p sum_in_n chi 0 chi 0 sum_o_p sum_o_n $(code_nodes 0 6) $(code_nodes 0 6) ib_sum_o 0 vdd 0 rx_summer mkey={lrxkey(1,6)}
$dc_solver
.control
$(wave_out)
dc vsum_in 0 -$summer_span -$summer_step
let even = v(sum_e_p) - v(sum_e_n)
let odd = v(sum_o_p) - v(sum_o_n)
wrdata summer_dc_low.txt even odd
dc vsum_in 0 $summer_span $summer_step
let even = v(sum_e_p) - v(sum_e_n)
let odd = v(sum_o_p) - v(sum_o_n)
wrdata summer_dc_high.txt even odd
echo lane_done
.endc
.end
EOF
} >summer_dc.sp
spice summer_dc.sp
summer_points=$(awk -v s=$summer_span -v d=$summer_step 'BEGIN { printf "%d", s / d + 1.5 }')
for file in summer_dc_low.txt summer_dc_high.txt; do
    [ "$(awk 'NR > 1 && NF == 3' $file | wc -l)" -eq "$summer_points" ] ||
        fail "$file does not hold the $summer_points points of its half of the summer sweep"
done
# columns: summer input, even summer, odd summer, differential mV
{ awk 'NR > 1 && NF == 3' summer_dc_low.txt | tac; awk 'NR > 2 && NF == 3' summer_dc_high.txt; } |
    awk '{ printf "%.4f %.6f %.6f\n", 1000 * $1, 1000 * $2, 1000 * $3 }' >summer_dc_table.txt

# 1 dB point: |y(x) - y(0)| where (y(x) - y(0)) / x first falls 1 dB under the slope at zero input
awk '{ x[NR] = $1; y[1, NR] = $2; y[2, NR] = $3; n = NR; if ($1 * $1 < 1e-8) z = NR }
    END {
        if (!z || z < 2 || z >= n) { print "the summer sweep has no point at zero input"; exit 1 }
        target = exp(-log(10) / 20); worst = -1
        split("even odd", name, " ")
        for (s = 1; s <= 2; s++) {
            y0 = y[s, z]; g0 = (y[s, z + 1] - y[s, z - 1]) / (x[z + 1] - x[z - 1])
            if (!(g0 > 0)) { printf "the %s summer slope %g at zero input is not positive\n", name[s], g0; exit 1 }
            for (side = -1; side <= 1; side += 2) {
                found = 0; ratio_last = 1; level_last = 0
                for (i = z + side; i >= 1 && i <= n; i += side) {
                    level = (y[s, i] - y0) * side; ratio = (y[s, i] - y0) / (x[i] * g0)
                    if (ratio <= target) {
                        level = level_last + (level - level_last) * (ratio_last - target) / (ratio_last - ratio)
                        found = 1; break
                    }
                    ratio_last = ratio; level_last = level
                }
                if (!found) { printf "the %s summer keeps within 1 dB to the %s end of the sweep\n", name[s], (side < 0) ? "negative" : "positive"; exit 1 }
                printf "summer_comp_1db_%s_%s_mv = %.4f\n", name[s], (side < 0) ? "neg" : "pos", level
                if (worst < 0 || level < worst) worst = level
            }
            printf "summer_gain_%s = %.6g\n", name[s], g0
        }
        printf "summer_comp_1db_mv = %.4f\n", worst
    }' summer_dc_table.txt >summer_comp.txt || fail "summer compression: $(tail -1 summer_comp.txt)"

if [ "$scope" = full ]; then prbs_checks "$out"; fi

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
children_cpu_s frontend_cpu_s

cat <<EOF
pad_pulse_peak_mv = $pulse_peak
fir_gain = $fir_gain
fir_fit_rms_mv = $(value fit_rms_mv fir.txt)
fir_output_rms_mv = $(value output_rms_mv fir.txt)
fir_tail_ratio = $(value tail_ratio fir.txt)
dc_gain = $dc_gain
dc_out_span_mv = $dc_swing
dc_out_span_odd_mv = $dc_swing_odd
tap1_mv_per_code = $h1_per_code
tap1_zero_mv = $h1_zero
tap2_mv_per_code = $h2_per_code
tap2_zero_mv = $h2_zero
tap_tau_ps = $tap_tau
tap_settle_90_ps = $tap_settle90
noise_mv_rms = $noise
path_offset_cal_even_mv = $cal_even
path_offset_cal_odd_mv = $cal_odd
path_offset_data_even_mv = $data_even
path_offset_data_odd_mv = $data_odd
fir_fit_offset_mv = $(value offset_mv fir.txt)
$(cat summer_comp.txt)
frontend_cpu_s = $frontend_cpu_s
EOF
[ "$scope" = full ] || exit 0
check_figures
