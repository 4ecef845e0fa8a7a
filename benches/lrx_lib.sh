# ==============================================================================
# lrx_lib.sh    shell functions shared by the bench scripts
# ==============================================================================
# Sourced, never run. The caller sets LRX_ROOT and the SIGNOFF_* variables and
# works in its own run folder.

fail() { echo "${LRX_STEP:-bench}: $*" >&2; exit 1; }

calc() { awk "BEGIN { printf \"%.12g\", $* }"; }

# CPU seconds, user and system, of every child the shell has waited for, into
# the variable named. The times builtin runs in this shell, because a
# subshell's own count starts at zero.
children_cpu_s() {
    local file cpu
    file=$(mktemp)
    times >"$file"
    cpu=$(awk 'NR == 2 { n = split($0, part, /[ms]+/); printf "%.1f", part[1] * 60 + part[2] + part[3] * 60 + part[4] }' "$file")
    rm -f "$file"
    [ -n "$cpu" ] || fail "could not read the CPU time"
    printf -v "$1" '%s' "$cpu"
}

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

# 4.5 sigma of the offset at the slicer input, from the sigma table; the table
# is made at tt, ss and ff, so a crossed corner takes its process's row
offset_sigma_4p5() {
    awk -F, -v corner="${SIGNOFF_CORNER:-}" -v process="${SIGNOFF_PROCESS:-}" '
        /^#/ { next }
        $1 == "corner" { for (i = 1; i <= NF; i++) if ($i == "sigma_4p5_mv") c = i; next }
        $1 == corner { own = $c } $1 == process { other = $c }
        END { if (own == "") own = other; if (own == "" || !c) exit 1; print own }' "$LRX_ROOT/tables/offset_sigma.csv" ||
        fail "tables/offset_sigma.csv has no 4.5 sigma for corner '${SIGNOFF_CORNER:-}' or process '${SIGNOFF_PROCESS:-}'"
}

# the lines of an ngspice log that make its results worthless
spice_errors() {
    grep -E '^(Error|ERROR)|error:|aborted|Timestep too small|Unable to open|Too (few|many) parameters|Undefined parameter' "$1"
}

# ngspice in batch, failing on any error or on a deck that did not reach its
# closing 'lane_done' echo
spice() {
    local deck=$1 log=${1%.sp}.log start=$SECONDS
    ngspice -b "$deck" >"$log" 2>&1 || fail "ngspice exited non-zero on $deck, see $log"
    echo "${LRX_STEP:-bench}: $deck took $(( SECONDS - start )) s" >&2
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

# title, corner header, cells and the bench's own transmitter and channel
# The mismatch line must follow the header, because the header's
# lrx_common.inc sets mmon=0 and ngspice keeps the last .param of a name.
# Every bench then draws the lane's one seed.
deck_head() {
    cat <<HEAD
* $1
.param wire=1
.include $SIGNOFF_HEADER
.param mmon=1 mmseed=${LRX_MMSEED:-1}
.include $SIGNOFF_NETLIST
.include $LRX_ROOT/spice/rx_slice.sp
.include $LRX_ROOT/benches/lrx_tx.sp
.include $LRX_ROOT/benches/lrx_channel.sp
HEAD
}

# wrdata settings: one time column, vector names, 15 digits
wave_out() {
    cat <<EOF
set wr_singlescale
set wr_vecnames
set numdgt=15
EOF
}

# The whole slice's clock and reset as the lane drives them: ck_p rises first
# at the given delay (s), both sources with 15 ps edges through 50 ohm, so
# ck_p's source crosses its middle slice_clock_half_edge later; the logic's
# reset falls at 300 ps. The second argument, 'expression', writes the same
# trapezoid as behavioural sources of time: a pulse source makes each of its
# four corners a period a breakpoint, after which ngspice restarts at a tenth
# of its step, and these set none (design note 19.11). There ph is the time
# into the period after the delay.
#
# Both sources stay low until ck_p's first pulse, and ck_n rises first as that
# pulse falls, so every StrongARM is in reset at the operating point (the
# slice's start below). A delay under slice_clock_lead is moved on by whole
# periods, so the divider, still in reset, sees the same edges after it.
slice_clock_half_edge=7.5e-12
slice_clock_lead=100e-12
slice_clock() {
    # rise, high and fall of the pulse end 15, 80 and 95 ps into its period
    local delay=$1 form=${2:-pulse} edge=15p high=65p fall_start=80p fall_end=95p period=160p
    delay=$(awk -v d="$delay" -v l="$slice_clock_lead" 'BEGIN { while (d < l * 0.999) d += 160e-12; printf "%.6g", d }')
    case $form in
        pulse)
            echo "Vckp ckp_src 0 pulse(0 {vdd} $delay $edge $edge $high $period)"
            echo "Vckn ckn_src 0 pulse(0 {vdd} $(calc "$delay + 80e-12") $edge $edge $high $period)" ;;
        expression)
            local ph="((time-$delay)-$period*floor((time-$delay)/$period))"
            local shape="(time < $delay ? 0 : max(0, min(1, min($ph/$edge, ($fall_end-$ph)/$edge))))"
            echo "Bckp ckp_src 0 v = {vdd}*$shape"
            echo "Bckn ckn_src 0 v = {vdd}*(time < $delay+$fall_start ? 0 : 1-$shape)" ;;
        *) fail "slice_clock: unknown form '$form'" ;;
    esac
    cat <<EOF
Rckp ckp_src ck_p 50
Rckn ckn_src ck_n 50
Vrst rst 0 pwl(0 {vdd} 300p {vdd} 320p 0)
EOF
}

# The whole slice behind the bench transmitter and channel, with its supplies,
# reference current and clock: slice_net CLOCK_DELAY CTLE H1 H2 DLEV DE DO EE
# EO. The caller drives txs_p and txs_n.
slice_net() {
    local delay=$1 ctle=$2 h1=$3 h2=$4 dlev=$5 de=$6 do=$7 ee=$8 eo=$9
    cat <<NET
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
$(slice_clock "$delay" expression)
Xtx txs_p txs_n txo_p txo_n lrx_tx
Xch txo_p txo_n pad_p pad_n lrx_channel
Xslice pad_p pad_n ck_p ck_n iref rst 0 0
+ $(code_nodes "$ctle" 4) $(code_nodes "$h1" 6) $(code_nodes "$h2" 6) $(code_nodes "$dlev" 6)
+ $(code_nodes "$de" 6) $(code_nodes "$do" 6) $(code_nodes "$ee" 6) $(code_nodes "$eo" 6)
+ q_7 q_6 q_5 q_4 q_3 q_2 q_1 q_0 e_7 e_6 e_5 e_4 e_3 e_2 e_1 e_0 ck4_out
+ vdd_bias vdd_ctle vdd_pga vdd_sum vdd_slc vdd_dmx vdd_ckb vdd_div 0 rx_slice
NET
}

# ==============================================================================
# Whole-slice start
# ==============================================================================
# Every deck that runs the whole slice (instance xslice, its clock from
# slice_clock) starts the same way at every corner:
#   1  both clocks low, so every StrongARM is in reset, the flops of the
#      divider, demultiplexers and clock buffer from their cells' nodesets and
#      each slicer's SR latch from a nodeset at q_p low
#   2  an operating point with 10 Gohm from every node to ground, solved with
#      KLU, whose node voltages hold the unshunted deck with .ic while the
#      devices' internal nodes are solved; the transient then runs unshunted
#   3  only where KLU's shunted point fails, the same shunted point solved
#      with ngspice's default sparse solver, held in the same way
# No deck falls back to its own unshunted point: at ss and -10 C that point
# failed where step 3 served (design note 20.19). The start bench runs
# exactly this over the codes' ends at every corner.
# Sources and their outputs are left out of the .ic lines, because KLU has no
# matrix entry to hold them by. The shunts leave the bias block's filter node
# about 0.025 mV and VCM about 0.008 mV from the exact point at tt, which the
# filter holds for longer than a lane runs. 1 Gohm left ten times as much and
# moved the lane's eyes by 0.18 mV (design note 20.3).

# The SR latch outputs (q_p, q_n of each slicer) are nets of the slice, so
# they go by the slice's names.
slice_latch_nodesets() {
    local slicer
    for slicer in de do ee eo; do
        echo ".nodeset v(xslice.${slicer}_p)=0 v(xslice.${slicer}_n)={vdd}"
    done
}

# slice_start NAME TITLE NET: the start of deck NAME, whose circuit is the
# include file NET, written to NAME.start.inc for the deck to include;
# NAME.start.txt names the step that served ('held' with KLU, 'sparse' with
# the default solver); where neither serves, the deck fails. The point is
# solved by the control block's op alone: with a .op line as well, ngspice in
# batch mode solved it twice (design note 20.19).
slice_start() {
    local name=$1 title=$2 net=$3 sources inner step solver
    for step in held sparse; do
        solver="klu "
        [ "$step" = sparse ] && solver=""
        {
            deck_head "$title, start"
            echo ".option ${solver}rshunt=1e10"
            slice_latch_nodesets
            echo ".include $net"
            cat <<EOF
.control
op
wrnodev $name.start.nodes
echo lane_done
.endc
.end
EOF
        } >"$name.start.sp"
        rm -f "$name.start.nodes"
        if ngspice -b "$name.start.sp" >"$name.start.log" 2>&1 && grep -q lane_done "$name.start.log" &&
           ! spice_errors "$name.start.log" >/dev/null && [ -s "$name.start.nodes" ]; then
            slice_latch_nodesets >"$name.start.inc"
            sources=$(cat "$net" $(awk '$1 == ".include" { print $2 }' "$net") |
                awk '/^[VvEeBb]/ { printf "%s|", tolower($2) }')
            # a source inside a cell (the behavioural stand-ins have them) is
            # matched by its node's own name, wherever the cell is placed
            inner=$(awk '/^[VvEeBbHh]/ { printf "%s|", tolower($2) }' "$SIGNOFF_NETLIST")
            awk -v held="|${sources}" -v inner="|${inner}" '
                /^\.ic / { node = tolower($2); sub(/^v\(/, "", node); sub(/\)$/, "", node)
                           leaf = node; sub(/.*\./, "", leaf)
                           if (index(held, "|" node "|") || (node != leaf && index(inner, "|" leaf "|"))) next
                           print; n++ }
                END { if (!n) exit 1 }' "$name.start.nodes" >"$name.ic" ||
                fail "the start of $name holds no node"
            echo ".include $name.ic" >>"$name.start.inc"
            echo "$step" >"$name.start.txt"
            return 0
        fi
        if [ "$step" = held ]; then
            cp "$name.start.log" "$name.start.klu.log"
            echo "${LRX_STEP:-bench}: the shunted point of $name failed with KLU (see $name.start.klu.log), so it is solved with the default solver" >&2
        fi
    done
    fail "the shunted point of $name failed with KLU and with the default solver (see $name.start.klu.log and $name.start.log)"
}
