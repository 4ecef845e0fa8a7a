#!/usr/bin/env bash
# ==============================================================================
# lane.sh    PRBS7 through channel and whole transistor slice
# ==============================================================================
set -euo pipefail

root=$(pwd)
run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
header=${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}
netlist=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}
vdd=${SIGNOFF_VDD:?SIGNOFF_VDD is not set}
meas=${LRX_MEAS:-$root/build/meas/lrxmeas}

fail() { echo "lane: $*" >&2; exit 1; }
[ -x "$meas" ] || fail "no measurement tool at $meas (build it with 'make tools')"
command -v ngspice >/dev/null || fail "ngspice is not on PATH"
cd "$run"

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
ui=80e-12
lead=1e-9              # zero differential at the pads before the first bit
edge=33.3e-12          # 0-100 % ramp, 20 ps from 20 to 80 %
swing=0.225            # per side, open circuit, 0.45 Vppd at the pads at DC
tx_cm=0.35
seed=${LRX_SEED:-5}
fit_bits=${LRX_FIT_BITS:-160}
lane_bits=${LRX_BITS:-620}
fit_taps=16
ctle_code=${LRX_CTLE:-15}
dlev_code=${LRX_DLEV:-16}

calc() { awk "BEGIN { printf \"%.12g\", $* }"; }

# one 'name = value' line of a result file
value() {
    local found
    found=$(awk -v n="$1" '$1 == n && $2 == "=" { print $3; exit }' "$2")
    [ -n "$found" ] || fail "no figure '$1' in $2"
    echo "$found"
}

# the bit nodes of a code, most significant first, as 'chi' or 0
code_nodes() {
    local code=$1 width=$2 out="" bit
    (( code < 0 )) && code=$(( code + (1 << width) ))
    for (( bit = width - 1; bit >= 0; bit-- )); do
        if (( (code >> bit) & 1 )); then out+=" chi"; else out+=" 0"; fi
    done
    echo "$out"
}

# the lines of an ngspice log that make its results worthless
spice_errors() {
    grep -E '^(Error|ERROR)|error:|aborted|Timestep too small|Unable to open|Too (few|many) parameters|Undefined parameter' "$1"
}

# ngspice in batch, failing on any error or on a transient cut short
spice() {
    local deck=$1 log=${1%.sp}.log start=$SECONDS
    ngspice -b "$deck" >"$log" 2>&1 || fail "ngspice exited non-zero on $deck, see $log"
    echo "lane: $deck took $(( SECONDS - start )) s" >&2
    if spice_errors "$log" >/dev/null; then
        spice_errors "$log" | head -5 >&2
        fail "ngspice reported an error on $deck, see $log"
    fi
    grep -q 'lane_done' "$log" || fail "$deck did not reach its end, see $log"
}

# the last time of a wrdata file against the stop time
reached() {
    local file=$1 stop=$2 last
    last=$(awk 'NR > 1 && NF { t = $1 } END { print t + 0 }' "$file")
    awk -v l="$last" -v s="$stop" 'BEGIN { exit !(l >= s * 0.9999) }' ||
        fail "$file ends at $last s, short of the stop time $stop s"
}

deck_head() {
    cat <<EOF
* $1
.param wire=1
.include $header
.include $netlist
.include $root/spice/rx_slice.sp
.include $root/benches/lrx_tx.sp
.include $root/benches/lrx_channel.sp
EOF
}

# ------------------------------------------------------------------------------
# Transmitter pattern
# ------------------------------------------------------------------------------
"$meas" prbs --seed "$seed" --bits "$lane_bits" --ui $ui --edge $edge --lead $lead \
    --amp $swing --cm $tx_cm --node-p txs_p --node-n txs_n \
    --deck tx_pwl.inc --bits-out sent.txt >prbs.txt || fail "pattern generation failed"

# ------------------------------------------------------------------------------
# 1 Tap weights of the transistor summer
# ------------------------------------------------------------------------------
# The front end at rest with the taps at code 16 and their data inputs held
# high and then low; half the output difference over 16 is one code step.
tap_probe() {
    local tap=$1 h1 h2
    if [ "$tap" = h1 ]; then h1=16; h2=0; else h1=0; h2=16; fi
    deck_head "tap weight $tap" >tap_$tap.sp
    cat >>tap_$tap.sp <<EOF
Vchi chi 0 {vdd}
Vdd vdd 0 {vdd}
Iref vdd iref 25u
Vpad_p pad_p 0 0.5
Vpad_n pad_n 0 0.5
Xbias  iref 0 vcm ib_ctle ib_pga ib_sum ib_sum_x ib_dac vdd 0 rx_bias mkey={lrxkey(1,1)}
Xterm  pad_p pad_n vcm vdd 0 rx_term mkey={lrxkey(1,2)}
Xctle  pad_p pad_n ctle_p ctle_n $(code_nodes "$ctle_code" 4) 0 ib_ctle 0 vdd 0 rx_ctle mkey={lrxkey(1,3)}
Xpga   ctle_p ctle_n pga_p pga_n ib_pga 0 vdd 0 rx_pga mkey={lrxkey(1,4)}
Xsum   pga_p pga_n dh dl dh dl sum_p sum_n $(code_nodes $h1 6) $(code_nodes $h2 6) ib_sum 0 vdd 0 rx_summer mkey={lrxkey(1,5)}
Xsumx  pga_p pga_n 0 chi 0 chi sumx_p sumx_n $(code_nodes 0 6) $(code_nodes 0 6) ib_sum_x 0 vdd 0 rx_summer mkey={lrxkey(1,6)}
Vdh dh 0 {vdd}
Vdl dl 0 0
.control
op
let high = v(sum_p) - v(sum_n)
print high
alter vdh dc = 0
alter vdl dc = $vdd
op
let low = v(sum_p) - v(sum_n)
print low
echo lane_done
.endc
.end
EOF
    spice tap_$tap.sp
    awk '$2 == "=" { v[$1] = $3 } END { if (("high" in v) && ("low" in v)) printf "%.6g", 1000 * (v["high"] - v["low"]) / 32 }' tap_$tap.log
}
# a pad voltage source stands for the pads' VCM only here: no signal passes
w1=$(tap_probe h1); w2=$(tap_probe h2)
[ -n "$w1" ] && [ -n "$w2" ] || fail "tap weight runs printed no step"
awk -v a="$w1" -v b="$w2" 'BEGIN { exit !(a * a > 1e-4 && b * b > 1e-4) }' ||
    fail "tap weights $w1 mV and $w2 mV per code are too small to use"

# ------------------------------------------------------------------------------
# 2 Single-bit response of the front end, taps off
# ------------------------------------------------------------------------------
fit_stop=$(calc "$lead + ($fit_bits + 12) * $ui")
deck_head "front-end pulse fit" >fit.sp
cat >>fit.sp <<EOF
.include tx_pwl.inc
Vchi chi 0 {vdd}
Vdd vdd 0 {vdd}
Iref vdd iref 25u
Xtx    txs_p txs_n txo_p txo_n lrx_tx
Xch    txo_p txo_n pad_p pad_n lrx_channel
Xbias  iref 0 vcm ib_ctle ib_pga ib_sum_e ib_sum_o ib_dac vdd 0 rx_bias mkey={lrxkey(1,1)}
Xterm  pad_p pad_n vcm vdd 0 rx_term mkey={lrxkey(1,2)}
Xctle  pad_p pad_n ctle_p ctle_n $(code_nodes "$ctle_code" 4) 0 ib_ctle 0 vdd 0 rx_ctle mkey={lrxkey(1,3)}
Xpga   ctle_p ctle_n pga_p pga_n ib_pga 0 vdd 0 rx_pga mkey={lrxkey(1,4)}
Xsum_e pga_p pga_n 0 chi 0 chi sum_e_p sum_e_n $(code_nodes 0 6) $(code_nodes 0 6) ib_sum_e 0 vdd 0 rx_summer mkey={lrxkey(1,5)}
Xsum_o pga_p pga_n 0 chi 0 chi sum_o_p sum_o_n $(code_nodes 0 6) $(code_nodes 0 6) ib_sum_o 0 vdd 0 rx_summer mkey={lrxkey(1,6)}
.tran 1p $fit_stop 0 1p
.control
save v(sum_e_p) v(sum_e_n) v(pad_p) v(pad_n)
run
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata fit.txt v(sum_e_p) v(sum_e_n) v(pad_p) v(pad_n)
echo lane_done
.endc
.end
EOF
spice fit.sp
reached fit.txt "$fit_stop"
"$meas" pulse --wave fit.txt --col 'v(sum_e_p)' --neg 'v(sum_e_n)' --bits sent.txt \
    --lead $lead --ui $ui --from "$(calc "$lead + 20 * $ui")" --to "$fit_stop" \
    --taps $fit_taps --step 1e-12 >pulse.txt || fail "pulse fit failed"
main=$(value main_index pulse.txt); tau=$(value tau_ps pulse.txt)
h0=$(value h0_mv pulse.txt); h1=$(value h1_mv pulse.txt); h2=$(value h2_mv pulse.txt)
awk -v h="$h0" 'BEGIN { exit !(h > 0) }' || fail "main cursor $h0 mV is not positive: the chain inverts or carries no data"

# tap codes that cancel h1 and h2, clamped to the 6-bit range
tap_code() { awk -v h="$1" -v w="$2" 'BEGIN { c = -h / w; c = (c < 0) ? -int(-c + 0.5) : int(c + 0.5);
    if (c > 31) c = 31; if (c < -32) c = -32; print c }'; }
h1_code=$(tap_code "$h1" "$w1"); h2_code=$(tap_code "$h2" "$w2")

# ------------------------------------------------------------------------------
# 3 Clock to sampling instant
# ------------------------------------------------------------------------------
# A step at the even data slicer's input, moved 2 ps later each clock period;
# the first period whose decision misses the step gives the sampling instant.
probe_first=-10; probe_count=36; probe_step=2
ck_period=$(calc "2 * $ui")
probe_stop=$(calc "($probe_count + 2) * $ck_period")
{
    echo "Vstep_p step_p 0 pwl(0 0.445"
    for (( n = 0; n < probe_count; n++ )); do
        t0=$(calc "($n + 1) * $ck_period")
        ts=$(calc "$t0 + ($probe_first + $probe_step * $n) * 1e-12")
        echo "+ $(calc "$ts - 2e-12") 0.445 $(calc "$ts + 2e-12") 0.495 $(calc "$t0 + 88e-12") 0.495 $(calc "$t0 + 92e-12") 0.445"
    done
    echo "+ )"
} >step.inc
deck_head "clock to sampling instant" >aperture.sp
cat >>aperture.sp <<EOF
.include step.inc
Vchi chi 0 {vdd}
Vdd vdd 0 {vdd}
Vstep_n step_n 0 0.47
Rstep_p step_p in_p {410*rscale}
Rstep_n step_n in_n {410*rscale}
Vckp ckp_src 0 pulse(0 {vdd} 0 15p 15p 65p 160p)
Vckn ckn_src 0 pulse({vdd} 0 0 15p 15p 65p 160p)
Rckp ckp_src ck_p 50
Rckn ckn_src ck_n 50
Vrst rst 0 pwl(0 {vdd} 300p {vdd} 320p 0)
Xckbuf ck_p ck_n 0 ck_e ck_o ckr_e ckr_o vdd 0 rx_clkbuf mkey={lrxkey(1,11)}
Xckdiv ckr_e ckr_o rst ck2 ck4 ck4_out vdd 0 rx_clkdiv mkey={lrxkey(1,12)}
Xslc_de in_p in_n ck_e de_p de_n $(code_nodes 0 6) $(code_nodes 0 6) vdd 0 rx_slicer mkey={lrxkey(1,7)}
Xslc_ee in_p in_n ck_e ee_p ee_n $(code_nodes 0 6) $(code_nodes "$dlev_code" 6) vdd 0 rx_slicer mkey={lrxkey(1,9)}
Xslc_do in_n in_p ck_o do_p do_n $(code_nodes 0 6) $(code_nodes 0 6) vdd 0 rx_slicer mkey={lrxkey(1,8)}
Xslc_eo in_n in_p ck_o eo_p eo_n $(code_nodes 0 6) $(code_nodes "$dlev_code" 6) vdd 0 rx_slicer mkey={lrxkey(1,10)}
Xdmx_d de_p do_p ck_e ck_o ck2 ck4 q_7 q_6 q_5 q_4 q_3 q_2 q_1 q_0 vdd 0 rx_demux mkey={lrxkey(1,13)}
Xdmx_e ee_p eo_p ck_e ck_o ck2 ck4 e_7 e_6 e_5 e_4 e_3 e_2 e_1 e_0 vdd 0 rx_demux mkey={lrxkey(1,14)}
.tran 1p $probe_stop 0 1p
.control
save v(de_p) v(de_n)
run
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata aperture.txt v(de_p) v(de_n)
echo lane_done
.endc
.end
EOF
spice aperture.sp
reached aperture.txt "$probe_stop"
# each decision is read 120 ps after its clock edge
for (( n = 0; n < probe_count; n++ )); do
    echo "$(calc "($n + 1) * $ck_period + 120e-12") $n"
done >aperture_times.txt
"$meas" sample --wave aperture.txt --col 'v(de_p)' --neg 'v(de_n)' --times aperture_times.txt >aperture_decisions.txt ||
    fail "reading the aperture decisions failed"
# the first period whose decision missed its step; ck_p crosses half swing
# 7.5 ps into each period
miss=$(awk '$1 == "sample" && $4 < 0 { print $3; exit }' aperture_decisions.txt)
[ -n "$miss" ] || fail "no decision missed the step: the sampling instant lies after the probed range"
[ "$miss" -gt 0 ] || fail "the first decision missed the step: the sampling instant lies before the probed range"
delay=$(calc "$probe_first + $probe_step * ($miss - 0.5) - 7.5")

# the slicer output settles this long after its sampling instant
miss_start=$(calc "($miss + 1) * $ck_period")
"$meas" crossing --wave aperture.txt --col 'v(de_p)' --neg 'v(de_n)' --level 0 --after "$miss_start" \
    --direction falling >q_edge.txt || fail "the even slicer's output never fell in the aperture run"
feedback=$(calc "$(value time q_edge.txt) - $miss_start - 7.5e-12 - $delay * 1e-12")

# ------------------------------------------------------------------------------
# 4 Sampling instant at the centre of the predicted DFE eye
# ------------------------------------------------------------------------------
# The taps-off response with the chosen codes applied as the slicers would
# apply them; the instants move to the centre of that eye.
awk -v l="$lead" -v u="$ui" -v m="$main" -v tau="$tau" -v from="$(calc "$lead + 20 * $ui")" -v to="$(calc "$fit_stop - 2 * $ui")" '
    { t = l + (NR - 1 + m) * u + tau * 1e-12; if (t >= from && t <= to) printf "%.12g %d\n", t, $1 }' sent.txt >fit_bits.txt
"$meas" dfe-eye --wave fit.txt --col 'v(sum_e_p)' --neg 'v(sum_e_n)' --samples fit_bits.txt --phase 0 \
    --ui $ui --step 0.5e-12 --tap1 "$(calc "-($w1) * $h1_code")" --tap2 "$(calc "-($w2) * $h2_code")" \
    --feedback "$feedback" --iterations 12 >dfe.txt || fail "the predicted DFE eye failed"
tau=$(calc "$tau + $(value shift_ps dfe.txt)")

# ------------------------------------------------------------------------------
# 5 The whole slice
# ------------------------------------------------------------------------------
# The clock is launched so that ck_p plus the measured delay lands on the
# sampling instant of bit 0, so the even slicers take the even bits.
sample0=$(calc "$lead + $main * $ui + $tau * 1e-12")
ck_delay=$(awk -v s="$sample0" -v d="$delay" -v p="$ck_period" \
    'BEGIN { t = s - d * 1e-12 - 7.5e-12; while (t < 0) t += p; while (t >= p) t -= p; printf "%.6g", t }')
lane_stop=$(calc "$lead + ($lane_bits + $main + 40) * $ui")
cat >lane_net.inc <<EOF
.include tx_pwl.inc
Vchi chi 0 {vdd}
Vdd_bias vdd_bias 0 {vdd}
Vdd_ctle vdd_ctle 0 {vdd}
Vdd_pga  vdd_pga  0 {vdd}
Vdd_sum  vdd_sum  0 {vdd}
Vdd_slc  vdd_slc  0 {vdd}
Vdd_dmx  vdd_dmx  0 {vdd}
Vdd_ckb  vdd_ckb  0 {vdd}
Vdd_div  vdd_div  0 {vdd}
Iref vdd_bias iref 25u
Vckp ckp_src 0 pulse(0 {vdd} $ck_delay 15p 15p 65p 160p)
Vckn ckn_src 0 pulse({vdd} 0 $ck_delay 15p 15p 65p 160p)
Rckp ckp_src ck_p 50
Rckn ckn_src ck_n 50
Vrst rst 0 pwl(0 {vdd} 300p {vdd} 320p 0)
Xtx txs_p txs_n txo_p txo_n lrx_tx
Xch txo_p txo_n pad_p pad_n lrx_channel
Xslice pad_p pad_n ck_p ck_n iref rst 0 0
+ $(code_nodes "$ctle_code" 4) $(code_nodes "$h1_code" 6) $(code_nodes "$h2_code" 6) $(code_nodes "$dlev_code" 6)
+ $(code_nodes 0 6) $(code_nodes 0 6) $(code_nodes 0 6) $(code_nodes 0 6)
+ q_7 q_6 q_5 q_4 q_3 q_2 q_1 q_0 e_7 e_6 e_5 e_4 e_3 e_2 e_1 e_0 ck4_out
+ vdd_bias vdd_ctle vdd_pga vdd_sum vdd_slc vdd_dmx vdd_ckb vdd_div 0 rx_slice
EOF

# The default solver misses the whole slice's operating point at ff, and a
# transient seeded from a KLU point stalled there, as did KLU with trapezoidal
# integration. Where the default solver finds no point, KLU with gear
# integration runs the whole transient.
deck_head "whole slice, operating point" >lane_op.sp
cat >>lane_op.sp <<EOF
.include lane_net.inc
.control
op
print v(xslice.vcm)
echo lane_done
.endc
.end
EOF
ngspice -b lane_op.sp >lane_op.log 2>&1 || true
solver=""
if ! grep -q '^v(xslice.vcm) = ' lane_op.log || spice_errors lane_op.log >/dev/null; then
    echo "lane: the default solver found no operating point, KLU with gear runs the transient" >&2
    solver=".option klu method=gear"
fi

deck_head "whole slice, PRBS7 seed $seed" >lane.sp
cat >>lane.sp <<EOF
$solver
.include lane_net.inc
.tran 1p $lane_stop 0 1p
.control
save v(xslice.sum_e_p) v(xslice.sum_e_n) v(xslice.sum_o_p) v(xslice.sum_o_n) v(pad_p) v(pad_n)
save v(ck4_out) v(q_0) v(q_1) v(q_2) v(q_3) v(q_4) v(q_5) v(q_6) v(q_7)
save i(vdd_bias) i(vdd_ctle) i(vdd_pga) i(vdd_sum) i(vdd_slc) i(vdd_dmx) i(vdd_ckb) i(vdd_div)
run
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata lane_sum.txt v(xslice.sum_e_p) v(xslice.sum_e_n) v(xslice.sum_o_p) v(xslice.sum_o_n) v(pad_p) v(pad_n)
wrdata lane_words.txt v(ck4_out) v(q_0) v(q_1) v(q_2) v(q_3) v(q_4) v(q_5) v(q_6) v(q_7)
wrdata lane_supply.txt i(vdd_bias) i(vdd_ctle) i(vdd_pga) i(vdd_sum) i(vdd_slc) i(vdd_dmx) i(vdd_ckb) i(vdd_div)
echo lane_done
.endc
.end
EOF
spice lane.sp
for file in lane_sum.txt lane_words.txt lane_supply.txt; do reached $file "$lane_stop"; done

# ------------------------------------------------------------------------------
# 6 Figures
# ------------------------------------------------------------------------------
"$meas" check --wave lane_words.txt --clock 'v(ck4_out)' \
    --data 'v(q_0),v(q_1),v(q_2),v(q_3),v(q_4),v(q_5),v(q_6),v(q_7)' \
    --vth "$(calc "$vdd / 2")" --sent sent.txt --skip 6 --latency-max 126 >check.txt ||
    fail "bit check failed (see check.txt and the log above)"

# even clock edges meet the bits of even index
window_from=$(calc "$lead + ($main + 24) * $ui")
window_to=$(calc "$lead + ($lane_bits + $main - 4) * $ui")
awk -v l="$lead" -v u="$ui" -v m="$main" -v tau="$tau" -v from="$window_from" -v to="$window_to" '
    { k = NR - 1; t = l + (k + m) * u + tau * 1e-12
      if (t >= from && t <= to) printf "%.12g %d\n", t, $1 > (k % 2 == 0 ? "samples_even.txt" : "samples_odd.txt") }' sent.txt
even=samples_even.txt; odd=samples_odd.txt
"$meas" eye --wave lane_sum.txt --col 'v(xslice.sum_e_p)' --neg 'v(xslice.sum_e_n)' --samples $even --ui $ui --step 0.5e-12 >eye_e.txt ||
    fail "eye of the even summer failed"
"$meas" eye --wave lane_sum.txt --col 'v(xslice.sum_o_p)' --neg 'v(xslice.sum_o_n)' --samples $odd --ui $ui --step 0.5e-12 >eye_o.txt ||
    fail "eye of the odd summer failed"
"$meas" worst --height "$(value height_mv eye_e.txt),$(value height_mv eye_o.txt)" \
    --width "$(value width_ui eye_e.txt),$(value width_ui eye_o.txt)" >eye_worst.txt || fail "worst eye failed"

"$meas" energy --wave lane_supply.txt \
    --cols 'i(vdd_bias),i(vdd_ctle),i(vdd_pga),i(vdd_sum),i(vdd_slc),i(vdd_dmx),i(vdd_ckb),i(vdd_div)' \
    --names bias,ctle,pga,summers,slicers,demux,clkbuf,clkdiv --vdd "$vdd" \
    --from "$window_from" --to "$window_to" --bits "$(calc "int(($window_to - $window_from) / $ui)")" >energy.txt ||
    fail "energy failed"
# four whole PRBS7 periods, so the pattern's own balance adds nothing
"$meas" mean --wave lane_sum.txt --col 'v(pad_p)' --neg 'v(pad_n)' --from "$window_from" \
    --to "$(calc "$window_from + 4 * 127 * $ui")" >pad.txt ||
    fail "pad mean failed"

offset_e=$(value centre_ps eye_e.txt); offset_o=$(value centre_ps eye_o.txt)
cat <<EOF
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
sampling_offset_even_ui = $(calc "$offset_e / 80")
sampling_offset_odd_ui = $(calc "$offset_o / 80")
pad_mean_mv = $(calc "1000 * $(value mean pad.txt)")
main_cursor_mv = $h0
h1_cursor_mv = $h1
h2_cursor_mv = $h2
h1_code = $h1_code
h2_code = $h2_code
tap_step_h1_mv = $w1
tap_step_h2_mv = $w2
clock_to_sample_ps = $delay
sample_to_decision_ps = $(calc "$feedback * 1e12")
predicted_eye_height_mv = $(value height_mv dfe.txt)
EOF
grep -E '^energy_' energy.txt
