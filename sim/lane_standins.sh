#!/usr/bin/env bash
# ==============================================================================
# lane_standins.sh    lane bench with behavioural stand-ins, typical corner
# ==============================================================================
# Development only. The blocks named on the command line come from the
# behavioural stand-ins, the rest from spice/. With no names every block is a
# stand-in. Stand-ins never enter a signed-off bench.
set -euo pipefail
root=$(pwd)
blocks="rx_term rx_ctle rx_pga rx_summer rx_slicer rx_demux rx_clkdiv rx_clkbuf rx_bias"
standins=${*:-$blocks}
run=$root/build/standins
rm -rf "$run"; mkdir -p "$run"

: >"$run/cells.spice"
for block in $blocks; do
    case " $standins " in
        *" $block "*) cat "sim/behavioural/$block.sp" >>"$run/cells.spice" ;;
        *)            cat "spice/$block.sp" >>"$run/cells.spice" ;;
    esac
done
cat >"$run/header.spice" <<HEADER
* tt
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.option seed=1
.temp 25
.param vdd=0.7
.param rscale=1.0
.param cscale=1.0
.include "$root/spice/lrx_common.inc"
HEADER
printf 'set num_threads=1\nosdi %s\n' "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi" >"$run/.spiceinit"

# Codes and instant near the typical corner's trained ones. The stand-ins
# are not characterised, so no model runs here.
echo "stand-ins: $standins" >&2
cd "$run"
LRX_ROOT=$root LRX_CTLE=15 LRX_H1=10 LRX_H2=3 LRX_DLEV=16 \
LRX_TRIM_DE=0 LRX_TRIM_DO=0 LRX_TRIM_EE=0 LRX_TRIM_EO=0 \
LRX_SAMPLE_PHASE_PS=${LRX_SAMPLE_PHASE_PS:-180} LRX_CLOCK_TO_SAMPLE_PS=${LRX_CLOCK_TO_SAMPLE_PS:-30} \
SPICE_USERINIT_DIR=$run SIGNOFF_HEADER=$run/header.spice SIGNOFF_NETLIST=$run/cells.spice \
SIGNOFF_VDD=0.7 SIGNOFF_CORNER=tt bash "$root/benches/lane_slice.sh"
