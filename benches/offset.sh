#!/usr/bin/env bash
# ==============================================================================
# offset.sh    slicer offsets before and after trim over 32 seeds
# ==============================================================================
set -euo pipefail

LRX_ROOT=$(pwd)
LRX_STEP=offset
source "$LRX_ROOT/benches/lrx_lib.sh"
: "${SIGNOFF_DIR:?SIGNOFF_DIR is not set}" "${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}"
: "${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}" "${SIGNOFF_VDD:?SIGNOFF_VDD is not set}"
meas=${LRX_MEAS:-$LRX_ROOT/build/meas/lrxmeas}
model=${LRX_MODEL:-$LRX_ROOT/build/model/lrxmodel}
[ -x "$meas" ] || fail "no measurement tool at $meas (build it with 'make tools')"
[ -x "$model" ] || fail "no model at $model (build it with 'make tools')"
command -v ngspice >/dev/null || fail "ngspice is not on PATH"
cd "$SIGNOFF_DIR"

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
seeds=32
sigma_per_sqrt_fin=25          # mV, dvt() of lrx_common.inc
ctle_code=15                   # the CTLE register's default
iref=25u                       # the bench's reference current, as the block runs
period=160e-12
tran_max=3p                    # within 0.01 mV of 1 ps at tt; 4 ps moved one point by 0.5 mV
test_current=1e-6              # into each summer output, for its source resistance
cal_noise_mv=0                 # the trim search sees the offsets alone

# Slicers in the order of every figure that names one by number, with the
# summer that drives each and its index in the lane's keys.
slicers=(de do ee eo)
summer_of=(e o e o)
key_of=(7 8 9 10)

# Every search is a binary search, one step a clock period: the first step is
# s1 and each next one half as large, so after n steps the switching point is
# known within s1 / 2^(n-1) and lies within 2 s1 of where the search began.
# The slicer's last decision moves its next switching point, so a search's
# result depends on its start and steps by up to 2 mV (a search of seed 2's
# slicer do at code 0 from 6 mV with 4 mV steps ended 2.1 mV below one from
# 0 with 32 mV steps). Each slicer's searches at trim 0 and at its trimmed
# code therefore run the same schedule from 0.
s1=32
steps=8
window_from=110e-12            # input moves in this part of a period, with
window_to=150e-12              # the decision held

# Trim table of slicer de at seed 1, linear between the codes below. The
# branches do not add (bits 0 to 3 alone sum to 6 mV more than code 15), and
# the steps at the carries into bits 3 and 4 are larger than the rest, so
# both sides of each carry are measured. Each line is one slicer: its name,
# the first search's start in mV and four codes, each search starting where
# the last ended.
table_plan=(
    "up_low    0   1   4   7   8"
    "up_high   32  15  16  24  31"
    "down_low  0   -1  -4  -8  -9"
    "down_high -32 -16 -17 -24 -32"
)

# ngspice runs side by side, one thread each
# One run a core that this process may use, and at most four. signoff gives a
# command bench one core and sets OMP_NUM_THREADS=1, which nproc honours as it
# does taskset's affinity, so under signoff the runs go one at a time.
cores=$(nproc) || fail "nproc could not count the cores"
parallel=${LRX_JOBS:-$(( cores < 4 ? cores : 4 ))}
[[ "$parallel" =~ ^[1-9][0-9]*$ ]] || fail "LRX_JOBS must be a positive count, not '$parallel'"
echo "$LRX_STEP: $parallel of its ngspice runs at a time" >&2

# ------------------------------------------------------------------------------
# Netlist pieces
# ------------------------------------------------------------------------------
seed_head() {
    deck_head "$1"
    echo ".param mmon=1 mmseed=$2"
}

# ngspice runs, jobs at a time; each leaves NAME.ok when it passed
run_decks() {
    local deck
    for deck in "$@"; do
        while (( $(jobs -rp | wc -l) >= parallel )); do wait -n || true; done
        rm -f "${deck%.sp}.ok"
        ( spice "$deck" 2>"${deck%.sp}.err" && touch "${deck%.sp}.ok" ) &
    done
    wait
    for deck in "$@"; do
        [ -f "${deck%.sp}.ok" ] || { cat "${deck%.sp}.err" >&2; fail "the run of $deck failed"; }
    done
}

# Front end from the pads to both summers, taps at code 0, with the tap data
# inputs of both summers on d_p and d_n and cal on its own node. The pads rest
# on VCM through the termination, so their differential is zero.
front_end() {
    cat <<EOF
Vchi chi 0 {vdd}
Vdd vdd 0 {vdd}
Iref vdd iref $iref
Vcal cal 0 {vdd}
Vdata d_p 0 {vdd}
Edata d_n 0 vdd d_p 1
Itest_e 0 sum_e_p 0
Itest_o 0 sum_o_p 0
Xbias  iref 0 vcm ib_ctle ib_pga ib_sum_e ib_sum_o vdd 0 rx_bias mkey={lrxkey(1,1)}
Xterm  pad_p pad_n vcm vdd 0 rx_term mkey={lrxkey(1,2)}
Xctle  pad_p pad_n ctle_p ctle_n $(code_nodes $ctle_code 4) cal ib_ctle 0 vdd 0 rx_ctle mkey={lrxkey(1,3)}
Xpga   ctle_p ctle_n pga_p pga_n ib_pga 0 vdd 0 rx_pga mkey={lrxkey(1,4)}
Xsum_e pga_p pga_n d_p d_n d_p d_n sum_e_p sum_e_n $(code_nodes 0 6) $(code_nodes 0 6) ib_sum_e 0 vdd 0 rx_summer mkey={lrxkey(1,5)}
Xsum_o pga_p pga_n d_p d_n d_p d_n sum_o_p sum_o_n $(code_nodes 0 6) $(code_nodes 0 6) ib_sum_o 0 vdd 0 rx_summer mkey={lrxkey(1,6)}
EOF
}

# The summer outputs after one operating point, under a label
op_print() {
    cat <<EOF
op
let $1_e = v(sum_e_p) - v(sum_e_n)
let $1_o = v(sum_o_p) - v(sum_o_n)
let $1_cm_e = (v(sum_e_p) + v(sum_e_n)) / 2
let $1_cm_o = (v(sum_o_p) + v(sum_o_n)) / 2
let $1_p_e = v(sum_e_p)
let $1_p_o = v(sum_o_p)
print $1_e $1_o $1_cm_e $1_cm_o $1_p_e $1_p_o
EOF
}

# Tap data held high and then low, averaged, so that the half unit which
# each tap keeps at code 0 drops out as it does over random data. The first
# Newton pass meets singular matrices at the idle DAC nodes, so the runs
# start with gmin stepping. Source stepping alone lost seed 8 at ss.
path_deck() {
    local seed=$1
    seed_head "path offset, cal set and clear, seed $seed" "$seed"
    front_end
    cat <<EOF
.option rshunt=1e12 noopiter
.control
$(op_print cal_high)
alter vdata dc=0
$(op_print cal_low)
alter vcal dc=0
$(op_print data_low)
alter vdata dc=$SIGNOFF_VDD
$(op_print data_high)
EOF
    if [ "$seed" = 1 ]; then
        echo "alter itest_e dc=$test_current"
        echo "alter itest_o dc=$test_current"
        op_print loaded
    fi
    cat <<EOF
echo lane_done
.endc
.end
EOF
}

# window pulses of the searches, step size in volts
gain_source() {
    local searches=$1 steps=$2 s1=$3 j k t s
    printf "Vgain gain 0 pwl(0 0"
    for (( j = 0; j < searches; j++ )); do
        for (( k = 0; k < steps; k++ )); do
            t=$(calc "($j * $steps + $k) * $period + $window_from")
            s=$(calc "$s1 * 1e-3 / 2 ^ $k")
            printf "\n+ %s 0 %s %s %s %s %s 0" "$t" "$(calc "$t + 1e-12")" "$s" \
                "$(calc "$t + ($window_to - $window_from) - 1e-12")" "$s" "$(calc "$t + ($window_to - $window_from)")"
        done
    done
    echo ")"
}

# a trim bit's two levels in volts, as the decks write them
level_v=("$(calc "0 * $SIGNOFF_VDD")" "$(calc "1 * $SIGNOFF_VDD")")

# a trim bit as a pwl source, one level per search, changed just after the
# previous search's last window
code_bit() {
    local node=$1 bit=$2 steps=$3 j=0 code level prior="" text="" t
    shift 3
    for code in "$@"; do
        (( code < 0 )) && code=$(( code + 64 ))
        level=$(( (code >> bit) & 1 ))
        if [ -z "$prior" ]; then
            text="V$node $node 0 pwl(0 ${level_v[$level]}"
        else
            t=$(calc "($j * $steps - 1) * $period + $window_to + 2e-12")
            text+=" $t ${level_v[$prior]} $(calc "$t + 4e-12") ${level_v[$level]}"
        fi
        prior=$level; j=$(( j + 1 ))
    done
    echo "$text)"
}

# window pulses, stop time and start voltages, made once for every deck
window_s=$(calc "$window_to - $window_from - 1e-12")
declare -A gain_text stop_text start_v
search_timing() {
    local key="$1 $2 $3"
    [ -n "${gain_text[$key]:-}" ] && return
    gain_text[$key]=$(gain_source "$1" "$2" "$3")
    stop_text[$key]=$(calc "$1 * $2 * $period")
}

# Searches on slicers driven through the summer's source resistance at the
# summer's output common mode, clocked by the lane's replayed clock.
# Arguments: wave file, title, seed, steps, s1 in mV, then one line a slicer:
# name, key index, common mode in V, source ohm, start in mV, trim code of
# each search.
search_deck() {
    local wave=$1 title=$2 seed=$3 steps=$4 s1=$5
    shift 5
    local searches columns="" line name key cm ohm start codes list bit
    read -r name key cm ohm start codes <<<"$1"
    read -ra list <<<"$codes"
    searches=${#list[@]}
    search_timing "$searches" "$steps" "$s1"
    seed_head "$title" "$seed"
    cat <<EOF
.option noopiter
Vchi chi 0 {vdd}
Vdd vdd 0 {vdd}
.include clock_replay.inc
${gain_text[$searches $steps $s1]}
EOF
    for line in "$@"; do
        read -r name key cm ohm start codes <<<"$line"
        read -ra list <<<"$codes"
        [ "${#list[@]}" -eq "$searches" ] || fail "search line '$line' holds ${#list[@]} codes, not $searches"
        [ -n "${start_v[$start]:-}" ] || start_v[$start]=$(calc "$start * 1e-3")
        cat <<EOF
C$name ctl_$name 0 1p
R$name ctl_$name start_$name 1e12
V$name start_$name 0 ${start_v[$start]}
Bloop_$name 0 ctl_$name I = -v(gain) * (1p / $window_s) * (v(q_p_$name) - v(q_n_$name)) / {vdd}
Bin_p_$name src_p_$name 0 V = $cm + v(ctl_$name) / 2
Bin_n_$name src_n_$name 0 V = $cm - v(ctl_$name) / 2
Rin_p_$name src_p_$name in_p_$name $ohm
Rin_n_$name src_n_$name in_n_$name $ohm
Xslc_$name in_p_$name in_n_$name ck_e q_p_$name q_n_$name
+ trim_5_$name trim_4_$name trim_3_$name trim_2_$name trim_1_$name trim_0_$name
+ $(code_nodes 0 6) vdd 0 rx_slicer mkey={lrxkey(1,$key)}
EOF
        for (( bit = 5; bit >= 0; bit-- )); do
            code_bit "trim_${bit}_$name" "$bit" "$steps" "${list[@]}"
        done
        columns+=" v(ctl_$name)"
    done
    cat <<EOF
.tran 1p ${stop_text[$searches $steps $s1]} 0 $tran_max
.control
save $columns
run
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata $wave $columns
echo lane_done
.endc
.end
EOF
}

# the point each search found, as 'name search value', failing on a search
# that ended at the edge of its reach
read_searches() {
    local wave=$1 steps=$2 s1=$3
    shift 3
    local line name key cm ohm start codes list plan="" found
    read -r name key cm ohm start codes <<<"$1"
    read -ra list <<<"$codes"
    search_timing "${#list[@]}" "$steps" "$s1"
    reached "$wave" "${stop_text[${#list[@]} $steps $s1]}"
    for line in "$@"; do
        read -r name key cm ohm start codes <<<"$line"
        read -ra list <<<"$codes"
        plan+="${plan:+;}$name $start ${#list[@]}"
    done

    # one pass over the wave for every search
    found=$(awk -v plan="$plan" -v steps="$steps" -v r="$s1" -v p="$period" -v to="$window_to" -v wave="$wave" '
        BEGIN { n = split(plan, search, ";"); for (m = 1; m <= n; m++) { split(search[m], f, " ")
                name[m] = f[1]; start[m] = f[2]; count[m] = f[3] } }
        NR == 1 {
            for (i = 1; i <= NF; i++) for (m = 1; m <= n; m++) if ($i == "v(ctl_" name[m] ")") col[m] = i
            for (j = 0; j < count[1]; j++) t[j] = ((j + 1) * steps - 1) * p + to + 1e-12
            next }
        { for (j = 0; j < count[1]; j++) if ($1 <= t[j]) for (m = 1; m <= n; m++) if (col[m]) v[m, j] = $col[m] }
        END {
            for (m = 1; m <= n; m++) {
                prior = start[m]
                for (j = 0; j < count[m]; j++) {
                    if (v[m, j] == "") {
                        print "no result for search " j " of " name[m] " in " wave; exit 1 }
                    point = sprintf("%.6f", 1000 * v[m, j])
                    d = point - prior; if (d < 0) d = -d
                    if (!(d < 2 * r - 2 * r / 2 ^ (steps - 1))) {
                        print "search " j " of " name[m] " in " wave " ended at the edge of its reach (" point " mV from " prior " mV)"
                        exit 1 }
                    text = text name[m] " " j " " point "\n"
                    prior = point
                }
            }
            printf "%s", text }' "$wave") || fail "$found"
    echo "$found"
}

# ------------------------------------------------------------------------------
# 1 Path offsets of every seed
# ------------------------------------------------------------------------------
path_deck 1 >path_1.sp
run_decks path_1.sp

# source resistance of each summer output, from the test current
ohm_e=$(calc "($(value loaded_p_e path_1.log) - $(value data_high_p_e path_1.log)) / $test_current")
ohm_o=$(calc "($(value loaded_p_o path_1.log) - $(value data_high_p_o path_1.log)) / $test_current")
awk -v e="$ohm_e" -v o="$ohm_o" 'BEGIN { exit !(e > 50 && e < 50000 && o > 50 && o < 50000) }' ||
    fail "summer source resistance $ohm_e / $ohm_o ohm is not plausible"

# ------------------------------------------------------------------------------
# 2 Slicer clock with the lane's clock loads
# ------------------------------------------------------------------------------
# As the slicer block runs: buffers, divider held in reset, four slicers and
# both demultiplexers at seed 1, the third period of ck_e kept and replayed
# to the slicers under test. No operating point of these cells with seed 1's
# mismatch is found at ff, so the run starts from zero (uic). The second
# rising edge still came 0.5 ps early at tt with the slicers' present clock
# load, so two periods are let settle and the fourth shows that the third was
# settled.
cm_1=$(value data_high_cm_e path_1.log)
clock_stop=$(calc "4 * $period")
{
    seed_head "slicer clock, lane loads" 1
    cat <<EOF
Vchi chi 0 {vdd}
Vdd vdd 0 {vdd}
Vin_p in_p 0 $(calc "$cm_1 + 0.005")
Vin_n in_n 0 $(calc "$cm_1 - 0.005")
Vckp ckp_src 0 pulse(0 {vdd} 0 15p 15p 65p 160p)
Vckn ckn_src 0 pulse({vdd} 0 0 15p 15p 65p 160p)
Rckp ckp_src ck_p 50
Rckn ckn_src ck_n 50
Vrst rst 0 {vdd}
Xckbuf ck_p ck_n 0 ck_e ck_o ckr_e ckr_o vdd 0 rx_clkbuf mkey={lrxkey(1,11)}
Xckdiv ckr_e ckr_o rst ck2 ck4 ck4_out vdd 0 rx_clkdiv mkey={lrxkey(1,12)}
Xslc_de in_p in_n ck_e de_p de_n $(code_nodes 0 6) $(code_nodes 0 6) vdd 0 rx_slicer mkey={lrxkey(1,7)}
Xslc_ee in_p in_n ck_e ee_p ee_n $(code_nodes 0 6) $(code_nodes 0 6) vdd 0 rx_slicer mkey={lrxkey(1,9)}
Xslc_do in_n in_p ck_o do_p do_n $(code_nodes 0 6) $(code_nodes 0 6) vdd 0 rx_slicer mkey={lrxkey(1,8)}
Xslc_eo in_n in_p ck_o eo_p eo_n $(code_nodes 0 6) $(code_nodes 0 6) vdd 0 rx_slicer mkey={lrxkey(1,10)}
Xdmx_d de_p do_p ck_e ck_o ck2 ck4 q_7 q_6 q_5 q_4 q_3 q_2 q_1 q_0 vdd 0 rx_demux mkey={lrxkey(1,13)}
Xdmx_e ee_p eo_p ck_e ck_o ck2 ck4 e_7 e_6 e_5 e_4 e_3 e_2 e_1 e_0 vdd 0 rx_demux mkey={lrxkey(1,14)}
.tran 1p $clock_stop 0 1p uic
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
} >clock.sp

for (( seed = 2; seed <= seeds; seed++ )); do path_deck $seed >path_$seed.sp; done
run_decks clock.sp $(for (( seed = 2; seed <= seeds; seed++ )); do echo path_$seed.sp; done)
reached clock.txt "$clock_stop"

edges=""
for pair in "2 rising" "3 rising" "2 falling" "3 falling"; do
    set -- $pair
    "$meas" crossing --wave clock.txt --col 'v(ck_e)' --level "$(calc "$SIGNOFF_VDD / 2")" \
        --after "$(calc "$1 * $period")" --direction $2 >edge.txt || fail "no $2 ck_e edge in period $1"
    edges+=" $(value time edge.txt)"
done
awk -v p="$period" '{ exit !((($2 - $1 - p) ^ 2) < 6.25e-26 && (($4 - $3 - p) ^ 2) < 6.25e-26) }' <<<"$edges" ||
    fail "ck_e edges are not 160 ps apart within 0.25 ps ($edges s)"
awk -v p="$period" 'NR > 1 && $1 >= 2 * p && $1 < 3 * p { t[++m] = $1 - 2 * p; v[m] = $2 }
    END { printf "Bck_e ck_e 0 V = pwl(time - %s * floor(time / %s)", p, p
          if (t[1] > 0) printf ",\n+ 0, %.6f", v[m]
          for (j = 1; j <= m; j++) printf ",\n+ %.6e, %.6f", t[j], v[j]
          printf ",\n+ %s, %.6f)\n", p, v[1] }' clock.txt >clock_replay.inc

# path figures of each seed in mV, tap data averaged: seed, then cal and
# data offsets and common mode of the even and odd summers
for (( seed = 1; seed <= seeds; seed++ )); do
    log=path_$seed.log
    line=$(awk -v seed=$seed -v file=$log '
        $2 == "=" && !($1 in v) { v[$1] = $3 }
        END {
            n = split("cal_high_e cal_low_e data_high_e data_low_e data_high_cm_e " \
                      "cal_high_o cal_low_o data_high_o data_low_o data_high_cm_o", label, " ")
            for (i = 1; i <= n; i++) if (v[label[i]] == "") { print "no figure '\''" label[i] "'\'' in " file; exit 1 }
            printf "%s %.12g %.12g %s %.12g %.12g %s", seed,
                500 * (v["cal_high_e"] + v["cal_low_e"]), 500 * (v["data_high_e"] + v["data_low_e"]), v["data_high_cm_e"],
                500 * (v["cal_high_o"] + v["cal_low_o"]), 500 * (v["data_high_o"] + v["data_low_o"]), v["data_high_cm_o"] }' $log) ||
        fail "$line"
    echo "$line"
done >paths.txt

# ------------------------------------------------------------------------------
# 3 Slicer offsets at trim 0, and the trim table
# ------------------------------------------------------------------------------
# paths.txt by seed and column
declare -A path_figure
while read -r -a row; do
    for (( column = 2; column <= 7; column++ )); do path_figure[${row[0]},$column]=${row[column - 1]}; done
done <paths.txt

# lines of a seed's searches: name, key, common mode, ohm, start, codes
slicer_lines() {
    local seed=$1 s cm ohm
    for s in 0 1 2 3; do
        cm=${path_figure[$seed,$(column_of $s 4)]}
        if [ "${summer_of[$s]}" = e ]; then ohm=$ohm_e; else ohm=$ohm_o; fi
        echo "${slicers[$s]} ${key_of[$s]} $cm $ohm ${2:-0} ${3:-0}"
    done
}

table_lines() {
    local cm line
    cm=$(awk '$1 == 1 { print $4 }' paths.txt)
    for line in "${table_plan[@]}"; do
        read -r name start codes <<<"$line"
        echo "$name 7 $cm $ohm_e $start $codes"
    done
}

# the column of paths.txt that holds a slicer's summer's figure
column_of() {
    if [ "${summer_of[$1]}" = e ]; then echo $(( $2 )); else echo $(( $2 + 3 )); fi
}

mapfile -t table_text <<<"$(table_lines)"
search_deck table.txt "trim of slicer de at seed 1" 1 $steps $s1 "${table_text[@]}" >table.sp
declare -A seed_lines
for (( seed = 1; seed <= seeds; seed++ )); do
    seed_lines[$seed]=$(slicer_lines $seed)
    mapfile -t lines <<<"${seed_lines[$seed]}"
    search_deck untrimmed_$seed.txt "slicers at trim 0, seed $seed" $seed $steps $s1 "${lines[@]}" \
        >untrimmed_$seed.sp
done
run_decks table.sp $(for (( seed = 1; seed <= seeds; seed++ )); do echo untrimmed_$seed.sp; done)

read_searches table.txt $steps $s1 "${table_text[@]}" >table_points.txt
for (( seed = 1; seed <= seeds; seed++ )); do
    mapfile -t lines <<<"${seed_lines[$seed]}"
    read_searches untrimmed_$seed.txt $steps $s1 "${lines[@]}" >untrimmed_points_$seed.txt
done

# trim in mV from the switching point at code 0, as 'code value'
zero=$(awk '$1 == "de" { print $3 }' untrimmed_points_1.txt)
for line in "${table_plan[@]}"; do
    read -r name start codes <<<"$line"
    read -ra list <<<"$codes"
    for j in "${!list[@]}"; do
        echo "${list[$j]} $(calc "$(awk -v n="$name" -v j=$j '$1 == n && $2 == j { print $3 }' table_points.txt) - $zero")"
    done
done >trim_measured.txt
echo "0 0" >>trim_measured.txt

sort -n trim_measured.txt | awk '{ x[NR] = $1; y[NR] = $2 }
    END {
        if (x[1] != -32 || x[NR] != 31) exit 1
        printf "trim_mv"
        for (c = -32; c < 32; c++)
            for (i = 1; i < NR; i++)
                if (c >= x[i] && (c < x[i + 1] || i == NR - 1)) {
                    printf " %.6f", y[i] + (y[i + 1] - y[i]) * (c - x[i]) / (x[i + 1] - x[i]); break }
        print "" }' >trim_table.txt || fail "the trim table's codes do not span -32 to 31"
awk '{ up = 1; down = 1; for (i = 3; i <= NF; i++) { if ($i <= $(i - 1)) up = 0; if ($i >= $(i - 1)) down = 0 }
       exit !(up || down) }' trim_table.txt || fail "the trim table is not monotonic (trim_table.txt, trim_measured.txt)"
trim_of() { awk -v c="$1" '{ printf "%.6f", $(c + 34) }' trim_table.txt; }

# ------------------------------------------------------------------------------
# 4 Calibration by the logic, and the switching points after trim
# ------------------------------------------------------------------------------
: >codes.txt
: >cal_offsets.txt
declare -A offset_of
for (( seed = 1; seed <= seeds; seed++ )); do
    mapfile -t lines <<<"${seed_lines[$seed]}"

    # cal offset of each slicer, its summer's less its own
    offset_of=()
    while read -r name search point; do offset_of[$name]=$point; done <untrimmed_points_$seed.txt
    cal_mv=$(awk -v summer="$(for s in 0 1 2 3; do printf '%s ' "${path_figure[$seed,$(column_of $s 2)]}"; done)" \
        -v offset="$(for s in 0 1 2 3; do printf '%s ' "${offset_of[${slicers[$s]}]}"; done)" '
        BEGIN { split(summer, a, " "); split(offset, o, " ")
                printf "%.6f,%.6f,%.6f,%.6f", a[1] - o[1], a[2] - o[2], a[3] - o[3], a[4] - o[4] }')
    IFS=, read -r -a cal <<<"$cal_mv"
    for s in 0 1 2 3; do echo "$seed $s ${cal[s]}"; done >>cal_offsets.txt

    "$model" calibrate --trim trim_table.txt --cal-mv "$cal_mv" --noise-mv $cal_noise_mv >calibrate_$seed.txt \
        2>calibrate_$seed.err || { cat calibrate_$seed.err >&2; fail "the logic's calibration failed at seed $seed"; }

    # codes and flags, 'seed codes  flags' in slicer order
    line=$(awk -v seed=$seed -v names="${slicers[*]}" -v file=calibrate_$seed.txt '
        $1 ~ /^fail_/ { n += $3 } $1 == "cal_fail" { c = $3 }
        $2 == "=" && !($1 in v) { v[$1] = $3 }
        END {
            if (!(c == 0 || n > 0)) {
                print "the logic ended calibration in CAL_FAIL at seed " seed " with no slicer flagged (" file ")"; exit 1 }
            split(names, name, " ")
            for (i = 1; i <= 8; i++) {
                label = (i <= 4 ? "trim_" : "fail_") name[(i - 1) % 4 + 1]
                if (v[label] == "") { print "no figure '\''" label "'\'' in " file; exit 1 }
                text = text (i == 5 ? " " : "") v[label] " " }
            print seed " " text }' calibrate_$seed.txt) || fail "$line"
    echo "$line" >>codes.txt

    read -r -a code <<<"$line"
    trimmed=()
    for s in 0 1 2 3; do
        read -r name key cm ohm start codes <<<"${lines[$s]}"
        trimmed+=( "$name $key $cm $ohm 0 ${code[s + 1]}" )
    done
    search_deck trimmed_$seed.txt "slicers at their codes, seed $seed" $seed $steps $s1 "${trimmed[@]}" \
        >trimmed_$seed.sp
    printf '%s\n' "${trimmed[@]}" >trimmed_lines_$seed.txt
done
run_decks $(for (( seed = 1; seed <= seeds; seed++ )); do echo trimmed_$seed.sp; done)

# ------------------------------------------------------------------------------
# 5 Offsets at the slicer inputs, data mode
# ------------------------------------------------------------------------------
# A slicer that the logic flags failed leaves its lane in CAL_FAIL, which
# never carries data, so its switching point at the end code is not a trimmed
# offset. It is counted at the offset that its calibration saw with cal set,
# which by the logic's rule lies beyond the trim's reach at that code.
#
# one line a slicer: seed, slicer number, code, failed, before and after
# trim, and the offset counted after trim
for (( seed = 1; seed <= seeds; seed++ )); do
    mapfile -t lines <trimmed_lines_$seed.txt
    read_searches trimmed_$seed.txt $steps $s1 "${lines[@]}" >trimmed_points_$seed.txt
done

# every slicer's line from the files of all seeds
samples=$(awk -v seeds=$seeds -v names="${slicers[*]}" -v data_column="$(for s in 0 1 2 3; do column_of $s 3; done)" '
    BEGIN { split(names, name, " "); split(data_column, column, "\n") }
    FILENAME == "paths.txt" { for (c = 2; c <= 7; c++) path[$1, c] = $c; next }
    FILENAME == "codes.txt" { for (s = 0; s < 4; s++) { code[$1, s] = $(2 + s); flag[$1, s] = $(6 + s) }; next }
    FILENAME == "cal_offsets.txt" { cal[$1, $2] = $3; next }
    FILENAME == "trim_table.txt" { for (c = -32; c < 32; c++) trim[c] = sprintf("%.6f", $(c + 34)); next }
    { split(FILENAME, part, /[_.]/); point[part[1], part[3], $1] = $3 }
    END {
        for (seed = 1; seed <= seeds; seed++)
            for (s = 0; s < 4; s++) {
                data = path[seed, column[s + 1]]
                before = point["untrimmed", seed, name[s + 1]]
                after = point["trimmed", seed, name[s + 1]]
                counted = sprintf("%.12g", data - after)
                if (flag[seed, s] == "1") {
                    counted = cal[seed, s]
                    t = trim[code[seed, s] + 0]
                    if (!(counted * t > 0 && counted * counted > t * t)) {
                        print "slicer " name[s + 1] " of seed " seed " is flagged at code " code[seed, s] \
                              " with a cal offset of " counted " mV, within the trim'\''s " t " mV"; exit 1 }
                }
                text = text seed " " s " " code[seed, s] " " flag[seed, s] " " sprintf("%.12g", data - before) " " \
                       sprintf("%.12g", data - after) " " counted "\n"
            }
        printf "%s", text }' paths.txt codes.txt cal_offsets.txt trim_table.txt \
    $(for (( seed = 1; seed <= seeds; seed++ )); do echo untrimmed_points_$seed.txt trimmed_points_$seed.txt; done)) ||
    fail "$samples"
echo "$samples" >samples.txt
count=$(wc -l <samples.txt)
[ "$count" -eq $(( 4 * seeds )) ] || fail "samples.txt holds $count slicers, not $(( 4 * seeds ))"

# reach against 4.5 sigma of the offset at the slicer input
reach_mv=$(awk '{ a = -$2; b = $NF; if (a < 0) a = -a; if (b < 0) b = -b; printf "%.4f", (a < b) ? a : b }' trim_table.txt)
sigma_4p5_mv=$(offset_sigma_4p5)

children_cpu_s cpu_s
worst() {
    awk -v c="$1" '{ a = ($c < 0) ? -$c : $c; if (NR == 1 || a > m) { m = a; k = $1; s = $2 } }
                   END { printf "%.4f %d %d", m, k, s }' samples.txt
}
read -r trimmed_mv trimmed_seed trimmed_slicer <<<"$(worst 7)"
read -r untrimmed_mv untrimmed_seed untrimmed_slicer <<<"$(worst 5)"
rms() { awk -v c="$1" '{ q += $c * $c } END { printf "%.4f", sqrt(q / NR) }' samples.txt; }

# slicer numbers: 0 de, 1 do, 2 ee, 3 eo
cat <<EOF
trimmed_mv = $trimmed_mv
untrimmed_mv = $untrimmed_mv
samples = $count
trimmed_worst_seed = $trimmed_seed
trimmed_worst_slicer = $trimmed_slicer
untrimmed_worst_seed = $untrimmed_seed
untrimmed_worst_slicer = $untrimmed_slicer
mismatch_sigma_mv_per_sqrt_fin = $sigma_per_sqrt_fin
trimmed_sigma_mv = $(rms 7)
untrimmed_sigma_mv = $(rms 5)
cal_failures = $(awk '{ n += $4 } END { print n + 0 }' samples.txt)
trimmed_unflagged_mv = $(awk '$4 == 0 { a = ($6 < 0) ? -$6 : $6; if (a > m) m = a } END { printf "%.4f", m }' samples.txt)
data_minus_cal_worst_mv = $(awk '{ for (c = 2; c <= 5; c += 3) { d = $(c + 1) - $c; if (d < 0) d = -d; if (d > m) m = d } }
    END { printf "%.4f", m }' paths.txt)
data_minus_cal_sigma_mv = $(awk '{ for (c = 2; c <= 5; c += 3) { d = $(c + 1) - $c; q += d * d; n++ } }
    END { printf "%.4f", sqrt(q / n) }' paths.txt)
trim_step_max_mv = $(awk '{ m = 0; for (i = 3; i <= NF; i++) { d = $i - $(i - 1); if (d < 0) d = -d; if (d > m) m = d }
    printf "%.4f", m }' trim_table.txt)
trim_low_mv = $(trim_of -32)
trim_high_mv = $(trim_of 31)
trim_reach_mv = $reach_mv
offset_4p5_sigma_mv = $sigma_4p5_mv
trim_reach_margin_mv = $(calc "$reach_mv - $sigma_4p5_mv")
summer_source_ohm = $(calc "($ohm_e + $ohm_o) / 2")
offset_cpu_s = $cpu_s
EOF
