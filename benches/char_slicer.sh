#!/usr/bin/env bash
# ==============================================================================
# char_slicer.sh    slicer trim, threshold, offset and timing tables
# ==============================================================================
set -euo pipefail

out=${1:?usage: char_slicer.sh OUTFILE}
: "${LRX_ROOT:?LRX_ROOT is not set}" "${LRX_MEAS:?LRX_MEAS is not set}"
: "${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}" "${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}"
: "${SIGNOFF_VDD:?SIGNOFF_VDD is not set}"
source "$LRX_ROOT/benches/lrx_lib.sh"
LRX_STEP=char_slicer
meas=$LRX_MEAS
[ -x "$meas" ] || fail "no measurement tool at $meas"
command -v ngspice >/dev/null || fail "ngspice is not on PATH"

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
period=160e-12
ck_cross=7.5e-12       # ck_p crosses half swing this long into each period
source_ohm=960         # the summer's load, seen from the slicer input
ctle_code=15
dlev_code=16

# Every search is a binary search, one step a clock period: the first step is
# s1 and each next one half as large, so after n steps the switching point is
# known within s1 / 2^(n-1) and lies within 2 s1 of where the search began.
steps=10                                    # 0.06 mV at the end, where 8 left a third of a trim step
s1_mv=32
searches=3                                  # one after another on each slicer
window_from=110e-12                         # input moves in this part of a
window_to=150e-12                           # period, with the decision held
run_periods=$(( searches * steps + 1 ))
# Two idle periods come first. The first decision after the operating point
# came out wrong for a point 3 mV away, as the trim branches' nodes had not
# yet reached their periodic state, and sent a search to the end of its reach.
lead=$(calc "2 * $period")

# aperture search, in ps: a 50 mV step at the input, 4 ps edge
ap_start=45
ap_s1=16
ap_steps=8
ap_amp=0.025

# each line: slicer, first value in mV, then trim and threshold code of each search;
# each search starts where the one before it on its slicer ended, so the points of
# one line lie within 2 s1 of each other at every corner (the trim's +31 reads
# 108 mV at ss with fast passives, and threshold code 16 about 31 mV)
plan="
s0     0   0:0   4:0   8:0
s1     0   -1:0  -8:0  -16:0
s2     0   12:0  16:0  24:0
s3     -20 -20:0 -24:0 -32:0
s4     60  0:16  0:32  31:0
s5     105 16:32 0:40  0:48
s6     130 0:56  0:60  0:63
s7     0   -4:0  -2:0  2:0
"

# ------------------------------------------------------------------------------
# 1 Slicer input common mode
# ------------------------------------------------------------------------------
# The summer outputs at rest, taps at code 0, pads on VCM. The odd slicers
# are searched at the odd summer's level.
deck_head "summer output common mode" >cm.sp
cat >>cm.sp <<EOF
Vchi chi 0 {vdd}
Vdd vdd 0 {vdd}
Iref vdd iref 25u
Xbias  iref 0 vcm ib_ctle ib_pga ib_sum_e ib_sum_o vdd 0 rx_bias mkey={lrxkey(1,1)}
Xterm  pad_p pad_n vcm vdd 0 rx_term mkey={lrxkey(1,2)}
Xctle  pad_p pad_n ctle_p ctle_n $(code_nodes $ctle_code 4) 0 ib_ctle 0 vdd 0 rx_ctle mkey={lrxkey(1,3)}
Xpga   ctle_p ctle_n pga_p pga_n ib_pga 0 vdd 0 rx_pga mkey={lrxkey(1,4)}
Xsum_e pga_p pga_n 0 chi 0 chi sum_p sum_n $(code_nodes 0 6) $(code_nodes 0 6) ib_sum_e 0 vdd 0 rx_summer mkey={lrxkey(1,5)}
Xsum_o pga_p pga_n 0 chi 0 chi sum_o_p sum_o_n $(code_nodes 0 6) $(code_nodes 0 6) ib_sum_o 0 vdd 0 rx_summer mkey={lrxkey(1,6)}
.control
op
let summer_cm = (v(sum_p) + v(sum_n)) / 2
let summer_cm_odd = (v(sum_o_p) + v(sum_o_n)) / 2
print summer_cm summer_cm_odd
echo lane_done
.endc
.end
EOF
spice cm.sp
cm=$(awk '$1 == "summer_cm" && $2 == "=" { print $3 }' cm.log)
cm_odd=$(awk '$1 == "summer_cm_odd" && $2 == "=" { print $3 }' cm.log)
[ -n "$cm" ] && [ -n "$cm_odd" ] || fail "the common-mode run printed no summer output level"

# ------------------------------------------------------------------------------
# 2 Slicer clock with the lane's clock loads
# ------------------------------------------------------------------------------
# Clock buffers, divider, four slicers and both demultiplexers as in the lane,
# with the divider held in reset. The third period of ck_e is kept and
# replayed to the slicers under test, so that their number does not load the
# buffer. After the supplies rise, the rising edge of the second period still
# came 0.26 ps early, so the run goes on to the fourth rising edge to show
# that the third was within 0.25 ps of settled.
clock_stop=$(calc "4 * $period + 60e-12")
# The first plain Newton pass on these decks can meet a singular matrix at a
# latch or dummy node, which gmin stepping then solves. The decks start with
# gmin stepping, so that no such warning reaches the log.
# The supplies of this deck rise over the first 40 ps from an operating point
# at zero. At ff no operating point was found with them at vdd, with gmin and
# source stepping, as the slicers on the high clock must regenerate.
deck_head "slicer clock, lane loads" >clock.sp
cat >>clock.sp <<EOF
.option noopiter
Vchi chi 0 pwl(0 0 40p {vdd})
Vdd vdd 0 pwl(0 0 40p {vdd})
Vin_p in_p 0 $(calc "$cm + 0.005")
Vin_n in_n 0 $(calc "$cm - 0.005")
Vckp ckp_src 0 pulse(0 {vdd} 0 15p 15p 65p 160p)
Vckn ckn_src 0 pulse({vdd} 0 0 15p 15p 65p 160p)
Rckp ckp_src ck_p 50
Rckn ckn_src ck_n 50
Vrst rst 0 pwl(0 0 40p {vdd})
Xckbuf ck_p ck_n 0 ck_e ck_o ckr_e ckr_o vdd 0 rx_clkbuf mkey={lrxkey(1,11)}
Xckdiv ckr_e ckr_o rst ck2 ck4 ck4_out vdd 0 rx_clkdiv mkey={lrxkey(1,12)}
Xslc_de in_p in_n ck_e de_p de_n $(code_nodes 0 6) $(code_nodes 0 6) vdd 0 rx_slicer mkey={lrxkey(1,7)}
Xslc_ee in_p in_n ck_e ee_p ee_n $(code_nodes 0 6) $(code_nodes $dlev_code 6) vdd 0 rx_slicer mkey={lrxkey(1,9)}
Xslc_do in_n in_p ck_o do_p do_n $(code_nodes 0 6) $(code_nodes 0 6) vdd 0 rx_slicer mkey={lrxkey(1,8)}
Xslc_eo in_n in_p ck_o eo_p eo_n $(code_nodes 0 6) $(code_nodes $dlev_code 6) vdd 0 rx_slicer mkey={lrxkey(1,10)}
Xdmx_d de_p do_p ck_e ck_o ck2 ck4 q_7 q_6 q_5 q_4 q_3 q_2 q_1 q_0 vdd 0 rx_demux mkey={lrxkey(1,13)}
Xdmx_e ee_p eo_p ck_e ck_o ck2 ck4 e_7 e_6 e_5 e_4 e_3 e_2 e_1 e_0 vdd 0 rx_demux mkey={lrxkey(1,14)}
.tran 1p $clock_stop 0 1p
.control
save v(ck_e)
run
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata clock.txt v(ck_e)
echo lane_done
.endc
.end
EOF
spice clock.sp
reached clock.txt "$clock_stop"

# rising and falling edges of the third and fourth periods
edges=""
for pair in "2 rising" "3 rising" "2 falling" "3 falling"; do
    set -- $pair
    "$meas" crossing --wave clock.txt --col 'v(ck_e)' --level "$(calc "$SIGNOFF_VDD / 2")" \
        --after "$(calc "$1 * $period")" --direction $2 >edge.txt || fail "no $2 ck_e edge in period $1"
    edges+=" $(value time edge.txt)"
done
awk -v p="$period" '{ exit !((($2 - $1 - p) ^ 2) < 6.25e-26 && (($4 - $3 - p) ^ 2) < 6.25e-26) }' <<<"$edges" ||
    fail "ck_e edges are not 160 ps apart within 0.25 ps ($edges s)"

# the third period as a function of the time within each period; a B source
# sets no breakpoints, where a pwl source with a point every picosecond made
# the run four times as long
awk -v p="$period" 'NR > 1 && $1 >= 2 * p && $1 < 3 * p { t[++m] = $1 - 2 * p; v[m] = $2 }
    END { printf "Bck_e ck_e 0 V = pwl(time - %s * floor(time / %s)", p, p
          if (t[1] > 0) printf ",\n+ 0, %.6f", v[m]
          for (j = 1; j <= m; j++) printf ",\n+ %.6e, %.6f", t[j], v[j]
          printf ",\n+ %s, %.6f)\n", p, v[1] }' clock.txt >clock_replay.inc

# ------------------------------------------------------------------------------
# 3 Switching points, aperture and decision
# ------------------------------------------------------------------------------
run_stop=$(calc "$run_periods * $period + $lead")

# pwl of a 0 or 1 value per search, held from just after the previous
# search's last window
code_pwl() {
    local name=$1 node=$2
    shift 2
    local text="$name $node 0 pwl(0 $(calc "$1 * $SIGNOFF_VDD")" prior=$1 j=1 t
    shift
    for level in "$@"; do
        t=$(calc "($j * $steps - 1) * $period + $window_to + 2e-12 + $lead")
        text+=" $t $(calc "$prior * $SIGNOFF_VDD") $(calc "$t + 4e-12") $(calc "$level * $SIGNOFF_VDD")"
        prior=$level; j=$(( j + 1 ))
    done
    echo "$text)"
}

# window pulses of a number of searches, step size in volts
gain_source() {
    local count=$1 j k t s
    printf "Vgain gain 0 pwl(0 0"
    for (( j = 0; j < count; j++ )); do
        for (( k = 0; k < steps; k++ )); do
            t=$(calc "($j * $steps + $k) * $period + $window_from + $lead")
            s=$(calc "$s1_mv * 1e-3 / 2 ^ $k")
            printf "\n+ %s 0 %s %s %s %s %s 0" "$t" "$(calc "$t + 1e-12")" "$s" \
                "$(calc "$t + ($window_to - $window_from) - 1e-12")" "$s" "$(calc "$t + ($window_to - $window_from)")"
        done
    done
    echo ")"
}

# a slicer under search: name, first value in mV, the lane's index of the
# slicer and its input common mode
window_s=$(calc "$window_to - $window_from - 1e-12")
search_slicer() {
    local name=$1 start=$2 index=$3 level=$4
    cat <<EOF
C$name ctl_$name 0 1p
R$name ctl_$name start_$name 1e12
V$name start_$name 0 $(calc "$start * 1e-3")
Bloop_$name 0 ctl_$name I = -v(gain) * (1p / $window_s) * (v(q_p_$name) - v(q_n_$name)) / {vdd}
Bin_p_$name src_p_$name 0 V = $level + v(ctl_$name) / 2
Bin_n_$name src_n_$name 0 V = $level - v(ctl_$name) / 2
Rin_p_$name src_p_$name in_p_$name {$source_ohm*rscale}
Rin_n_$name src_n_$name in_n_$name {$source_ohm*rscale}
Xslc_$name in_p_$name in_n_$name ck_e q_p_$name q_n_$name
+ trim_5_$name trim_4_$name trim_3_$name trim_2_$name trim_1_$name trim_0_$name
+ thr_5_$name thr_4_$name thr_3_$name thr_2_$name thr_1_$name thr_0_$name vdd 0 rx_slicer mkey={lrxkey(1,$index)}
EOF
}

# The trim and threshold tables are those of the de slicer, so every plan
# line draws its mismatch with the de key.
gain_source $searches >search.inc
columns=""
while read -r name start rest; do
    [ -n "$name" ] || continue
    read -ra list <<<"$rest"
    [ "${#list[@]}" -eq "$searches" ] || fail "plan line $name does not hold $searches searches"
    search_slicer "$name" "$start" 7 "$cm" >>search.inc
    for kind in trim thr; do
        for (( bit = 5; bit >= 0; bit-- )); do
            levels=()
            for pair in "${list[@]}"; do
                if [ $kind = trim ]; then code=${pair%%:*}; else code=${pair##*:}; fi
                (( code < 0 )) && code=$(( code + 64 ))
                levels+=( $(( (code >> bit) & 1 )) )
            done
            code_pwl "V${kind}_${bit}_$name" "${kind}_${bit}_$name" "${levels[@]}" >>search.inc
        done
    done
    columns+=" v(ctl_$name)"
done <<<"$plan"

# aperture: the step's midpoint sits v(ap_ctl) x 100 ps into each period;
# after the search it comes 20 ps early for one period and then 1 ps late,
# so the slicer's output falls in that period
ap_last=$(( ap_steps + 1 ))
(( ap_last + 2 <= run_periods )) || fail "the run is too short for the aperture periods"
{
    printf "Vap_gain ap_gain 0 pwl(0 0"
    for (( k = 0; k < ap_steps; k++ )); do
        t=$(calc "$k * $period + $window_from + $lead")
        s=$(calc "$ap_s1 * 1e-2 / 2 ^ $k")
        printf "\n+ %s 0 %s %s %s %s %s 0" "$t" "$(calc "$t + 1e-12")" "$s" \
            "$(calc "$t + ($window_to - $window_from) - 1e-12")" "$s" "$(calc "$t + ($window_to - $window_from)")"
    done
    echo ")"
    printf "Vap_start ap_start 0 pwl(0 %s" "$(calc "$lead * 1e9")"
    for (( k = 1; k < run_periods; k++ )); do
        t=$(calc "($k - 1) * $period + $window_to + 2e-12 + $lead")
        printf "\n+ %s %s %s %s" "$t" "$(calc "($k - 1) * 0.16 + $lead * 1e9")" "$(calc "$t + 2e-12")" "$(calc "$k * 0.16 + $lead * 1e9")"
    done
    echo ")"
    t=$(calc "($ap_steps - 1) * $period + $window_to + 2e-12 + $lead")
    t2=$(calc "$ap_steps * $period + $window_to + 2e-12 + $lead")
    t3=$(calc "$ap_last * $period + $window_to + 2e-12 + $lead")
    echo "Vap_offset ap_offset 0 pwl(0 0 $t 0 $(calc "$t + 2e-12") -0.2 $t2 -0.2 $(calc "$t2 + 2e-12") 0.01)"
    echo "Vap_mode ap_mode 0 pwl(0 1 $t3 1 $(calc "$t3 + 2e-12") 0)"
    cat <<EOF
C_ap ap_ctl 0 1p
R_ap ap_ctl ap_init 1e12
V_ap ap_init 0 $(calc "$ap_start * 1e-2")
Bloop_ap 0 ap_ctl I = v(ap_gain) * (1p / $window_s) * (v(qa_p) - v(qa_n)) / {vdd}
Bstep src_ap 0 V = v(ap_mode) * $ap_amp * max(-1, min(1, (time - v(ap_start) * 1e-9 - (v(ap_ctl) + v(ap_offset)) * 1e-10) / 2e-12))
Bin_p_ap src_p_ap 0 V = $cm + v(src_ap) / 2
Bin_n_ap src_n_ap 0 V = $cm - v(src_ap) / 2
Rin_p_ap src_p_ap in_p_ap {$source_ohm*rscale}
Rin_n_ap src_n_ap in_n_ap {$source_ohm*rscale}
Xslc_ap in_p_ap in_n_ap ck_e qa_p qa_n $(code_nodes 0 6) $(code_nodes 0 6) vdd 0 rx_slicer mkey={lrxkey(1,7)}
EOF
} >aperture.inc

deck_head "slicer switching points and aperture" >search.sp
cat >>search.sp <<EOF
.option noopiter
Vchi chi 0 {vdd}
Vdd vdd 0 {vdd}
.include clock_replay.inc
.include search.inc
.include aperture.inc
.tran 1p $run_stop 0 1p
.control
save v(ck_e) $columns v(ap_ctl) v(qa_p) v(qa_n)
run
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata search.txt $columns v(ap_ctl)
wrdata outputs.txt v(ck_e) v(qa_p) v(qa_n)
echo lane_done
.endc
.end
EOF
spice search.sp
reached search.txt "$run_stop"
reached outputs.txt "$run_stop"

# ------------------------------------------------------------------------------
# 4 Reading the searches
# ------------------------------------------------------------------------------
# end of each search's last window
for (( j = 0; j < searches; j++ )); do
    echo "$(calc "(($j + 1) * $steps - 1) * $period + $window_to + 1e-12 + $lead") $j"
done >search_times.txt
: >points.txt
while read -r name start rest; do
    [ -n "$name" ] || continue
    read -ra list <<<"$rest"
    "$meas" sample --wave search.txt --col "v(ctl_$name)" --times search_times.txt >sample_$name.txt ||
        fail "reading the searches of $name failed"
    prior=$start
    for (( j = 0; j < searches; j++ )); do
        found=$(awk -v j=$j '$1 == "sample" && $3 == j { printf "%.6f", 1000 * $4 }' sample_$name.txt)
        [ -n "$found" ] || fail "no result for search $j of $name"
        # a search that ends at the edge of its reach has not found the point
        awk -v a="$found" -v b="$prior" -v r="$s1_mv" -v n="$steps" \
            'BEGIN { d = a - b; if (d < 0) d = -d; exit !(d < 2 * r - 2 * r / 2 ^ (n - 1)) }' ||
            fail "search ${list[$j]} on $name ended at the edge of its reach ($found mV from $prior mV)"
        echo "${list[$j]} $found" >>points.txt
        prior=$found
    done
done <<<"$plan"

point() {
    local found
    found=$(awk -v k="$1" '$1 == k { print $2; exit }' points.txt)
    [ -n "$found" ] || fail "no switching point for trim:threshold $1"
    echo "$found"
}
for key in 0:0 4:0 8:0 12:0 16:0 24:0 31:0 -1:0 -2:0 2:0 -4:0 -8:0 -16:0 -20:0 -24:0 -32:0 0:16 0:32 0:40 0:48 0:56 0:60 0:63 16:32; do
    point "$key" >/dev/null
done
offset=$(point 0:0)

# ------------------------------------------------------------------------------
# 5 Own offsets of do, ee and eo, and timing at 10 mVppd
# ------------------------------------------------------------------------------
# One search each at trim 0 and threshold 0, with the lane's keys. The de
# slicer's own offset is the plan's 0:0 point. The even clock serves the odd
# slicers as well, since only their input level differs.
#
# The clock to output at 10 mVppd is timed here as well, on the de slicer with
# its input centred on the offset just found. Centred on zero, the slicer made
# no decision to time once its offset passed 5 mV.
own_plan="
do  8  $cm_odd
ee  9  $cm
eo  10 $cm_odd
"
own_stop=$(calc "($steps + 1) * $period + $lead")
own_columns=""
{
    gain_source 1
    while read -r name index level; do
        [ -n "$name" ] || continue
        search_slicer "$name" 0 "$index" "$level"
        for (( bit = 5; bit >= 0; bit-- )); do
            echo "Vtrim_${bit}_$name trim_${bit}_$name 0 0"
            echo "Vthr_${bit}_$name thr_${bit}_$name 0 0"
        done
        own_columns+=" v(ctl_$name)"
    done <<<"$own_plan"
    printf "Vsmall small 0 pwl(0 -0.01"
    for (( k = 1; k <= steps; k++ )); do
        t=$(calc "($k - 1) * $period + $window_to + 2e-12 + $lead")
        a=$(( k % 2 == 1 ? 1 : -1 ))
        printf "\n+ %s %s %s %s" "$t" "$(calc "-0.01 * $a")" "$(calc "$t + 4e-12")" "$(calc "0.01 * $a")"
    done
    echo ")"
    cat <<EOF
Bin_p_sm src_p_sm 0 V = $cm + ($(calc "$offset * 1e-3") + v(small) / 2) / 2
Bin_n_sm src_n_sm 0 V = $cm - ($(calc "$offset * 1e-3") + v(small) / 2) / 2
Rin_p_sm src_p_sm in_p_sm {$source_ohm*rscale}
Rin_n_sm src_n_sm in_n_sm {$source_ohm*rscale}
Xslc_sm in_p_sm in_n_sm ck_e qs_p qs_n $(code_nodes 0 6) $(code_nodes 0 6) vdd 0 rx_slicer mkey={lrxkey(1,7)}
EOF
} >own.inc

deck_head "own offsets of the do, ee and eo slicers" >own.sp
cat >>own.sp <<EOF
.option noopiter
Vchi chi 0 {vdd}
Vdd vdd 0 {vdd}
.include clock_replay.inc
.include own.inc
.tran 1p $own_stop 0 1p
.control
save$own_columns v(ck_e) v(qs_p) v(qs_n)
run
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata own.txt$own_columns
wrdata small.txt v(ck_e) v(qs_p) v(qs_n)
echo lane_done
.endc
.end
EOF
spice own.sp
reached own.txt "$own_stop"
reached small.txt "$own_stop"
echo "$(calc "($steps - 1) * $period + $window_to + 1e-12 + $lead") 0" >own_time.txt
for name in do ee eo; do
    "$meas" sample --wave own.txt --col "v(ctl_$name)" --times own_time.txt >own_$name.txt ||
        fail "reading the offset search of $name failed"
    found=$(awk '$1 == "sample" { printf "%.6f", 1000 * $4 }' own_$name.txt)
    [ -n "$found" ] || fail "no result for the offset search of $name"
    awk -v a="$found" -v r="$s1_mv" -v n="$steps" \
        'BEGIN { d = (a < 0) ? -a : a; exit !(d < 2 * r - 2 * r / 2 ^ (n - 1)) }' ||
        fail "the offset search of $name ended at the edge of its reach ($found mV)"
    declare "offset_$name=$found"
done

# ------------------------------------------------------------------------------
# 6 Tables
# ------------------------------------------------------------------------------
# trim: linear between codes measured every 8 codes, at the top and at -1,
# because the step from -1 to 0 turns the sign bit and need not be one step
between() {
    awk -v c="$1" -v known="$2" 'BEGIN { n = split(known, item, " ")
        for (i = 1; i <= n; i++) { split(item[i], f, ":"); x[i] = f[1]; y[i] = f[2] }
        for (i = 1; i < n; i++) if (c >= x[i] && c <= x[i + 1]) {
            printf "%.6f", y[i] + (y[i + 1] - y[i]) * (c - x[i]) / (x[i + 1] - x[i]); exit } }'
}
trim_known=""
for code in -32 -24 -16 -8 -1 0 8 16 24 31; do
    trim_known+=" $code:$(calc "$(point $code:0) - $offset")"
done
trim_of() { between "$1" "$trim_known"; }
trim_values=""
for (( code = -32; code < 32; code++ )); do trim_values+=" $(trim_of $code)"; done

# threshold: linear between the measured codes, which lie closer where the
# steps grow
thr_codes="0 16 32 40 48 56 63"
thr_known=""
for code in $thr_codes; do
    if [ "$code" = 0 ]; then thr_known+=" 0:0"; else thr_known+=" $code:$(calc "$(point 0:$code) - $offset")"; fi
done
thr_of() { between "$1" "$thr_known"; }
thr_values=""
for (( code = 0; code < 64; code++ )); do thr_values+=" $(thr_of $code)"; done

# a measured code against the table, within one local step
check() {
    local label=$1 measured=$2 predicted=$3 step=$4
    local error
    error=$(calc "$measured - $predicted")
    awk -v e="$error" -v s="$step" 'BEGIN { if (e < 0) e = -e; exit !(e <= s) }' ||
        fail "$label: measured $measured mV against $predicted mV from the table, more than one step ($step mV) apart"
    echo "$error"
}
# codes between the measured ones
trim_check() {
    local code=$1 low=$2 high=$3
    check "trim $code" "$(calc "$(point $code:0) - $offset")" "$(trim_of $code)" \
        "$(calc "($(trim_of $high) - $(trim_of $low)) / ($high - $low)")"
}
error_m4=$(trim_check -4 -8 -1)
error_4=$(trim_check 4 0 8)
error_12=$(trim_check 12 8 16)
error_m20=$(trim_check -20 -24 -16)
thr_step_60=$(calc "($(thr_of 63) - $(thr_of 56)) / 7")
error_60=$(check "threshold 60" "$(calc "$(point 0:60) - $offset")" "$(thr_of 60)" "$thr_step_60")

# the model adds trim and threshold; how far the slicer departs from that
additivity=$(calc "$(point 16:32) - $offset - $(trim_of 16) - $(thr_of 32)")

# both tables must rise with the code
increasing() { awk '{ for (i = 2; i <= NF; i++) if ($i <= $(i - 1)) exit 1 }' <<<"$2" || fail "the $1 table does not rise with every code"; }
increasing trim "$trim_values"
increasing threshold "$thr_values"

# ------------------------------------------------------------------------------
# 7 Aperture and decision
# ------------------------------------------------------------------------------
ap_end=$(calc "($ap_steps - 1) * $period + $window_to + 1e-12 + $lead")
echo "$ap_end 0" >ap_time.txt
"$meas" sample --wave search.txt --col 'v(ap_ctl)' --times ap_time.txt >ap_sample.txt || fail "reading the aperture search failed"
ap_found=$(awk '$1 == "sample" { printf "%.6f", 100 * $4 }' ap_sample.txt)
[ -n "$ap_found" ] || fail "the aperture search left no result"
awk -v a="$ap_found" -v b="$ap_start" -v r="$ap_s1" -v n="$ap_steps" \
    'BEGIN { d = a - b; if (d < 0) d = -d; exit !(d < 2 * r - 2 * r / 2 ^ (n - 1)) }' ||
    fail "the aperture search ended at the edge of its reach ($ap_found ps)"
clock_to_sample=$(calc "$ap_found - $ck_cross * 1e12")

last_start=$(calc "$ap_last * $period + $lead")
"$meas" crossing --wave outputs.txt --col 'v(qa_p)' --neg 'v(qa_n)' --level 0 --after "$last_start" \
    --direction falling >ap_edge.txt || fail "the aperture slicer's output did not fall after the late step"
decision=$(calc "1e12 * ($(value time ap_edge.txt) - $last_start - $ck_cross) - $clock_to_sample")

# clock to output at 10 mVppd, from the slicer's clock pin, worst of four edges
small_worst=0
for (( k = 2; k <= 5; k++ )); do
    from=$(calc "$k * $period + $lead")
    "$meas" crossing --wave small.txt --col 'v(ck_e)' --level "$(calc "$SIGNOFF_VDD / 2")" --after "$from" \
        --direction rising >ck_edge.txt || fail "no ck_e edge in period $k"
    "$meas" crossing --wave small.txt --col 'v(qs_p)' --neg 'v(qs_n)' --level 0 --after "$from" \
        --direction either >qs_edge.txt || fail "the slicer did not switch at 10 mVppd in period $k"
    delay=$(calc "1e12 * ($(value time qs_edge.txt) - $(value time ck_edge.txt))")
    small_worst=$(awk -v a="$delay" -v b="$small_worst" 'BEGIN { print (a > b) ? a : b }')
done

# ------------------------------------------------------------------------------
# 8 Results
# ------------------------------------------------------------------------------
{
    echo "trim_mv$trim_values"
    echo "thr_mv$thr_values"
    echo "slicer_offset_mv $offset $offset_do $offset_ee $offset_eo"
    echo "decision_ps $decision"
    echo "clock_to_sample_ps $clock_to_sample"
} >"$out.part"
mv "$out.part" "$out"

trim_low=$(awk '{ print $1 }' <<<"$trim_values")
trim_high=$(awk '{ print $NF }' <<<"$trim_values")
trim_step_max=$(awk '{ m = 0; for (i = 2; i <= NF; i++) if ($i - $(i - 1) > m) m = $i - $(i - 1); print m }' <<<"$trim_values")
# reach against 4.5 sigma of the offset at the slicer input
reach=$(awk '{ a = -$1; b = $NF; if (a < 0) a = -a; if (b < 0) b = -b; printf "%.4f", (a < b) ? a : b }' <<<"$trim_values")
sigma_4p5=$(offset_sigma_4p5)
thr_step_max=$(awk '{ m = 0; for (i = 2; i <= NF; i++) if ($i - $(i - 1) > m) m = $i - $(i - 1); print m }' <<<"$thr_values")
times >times.txt
cat <<EOF
slicer_input_cm_mv = $(calc "1000 * $cm")
slicer_input_cm_odd_mv = $(calc "1000 * $cm_odd")
slicer_offset_de_mv = $offset
slicer_offset_do_mv = $offset_do
slicer_offset_ee_mv = $offset_ee
slicer_offset_eo_mv = $offset_eo
trim_low_mv = $trim_low
trim_high_mv = $trim_high
trim_step_max_mv = $trim_step_max
trim_reach_mv = $reach
offset_4p5_sigma_mv = $sigma_4p5
trim_reach_margin_mv = $(calc "$reach - $sigma_4p5")
thr_top_mv = $(awk '{ print $NF }' <<<"$thr_values")
thr_step_max_mv = $thr_step_max
clock_to_sample_ps = $clock_to_sample
decision_ps = $decision
slicer_clock_to_output_10mv_ps = $small_worst
table_error_max_mv = $(printf '%s\n' $error_m4 $error_4 $error_12 $error_m20 $error_60 | awk '{ e = ($1 < 0) ? -$1 : $1; if (e > m) m = e } END { print m + 0 }')
trim_thr_additivity_mv = $additivity
char_slicer_cpu_s = $(awk -F '[ms ]+' 'NR == 2 { print 60 * $1 + $2 + 60 * $3 + $4 }' times.txt)
EOF
