#!/usr/bin/env bash
# ==============================================================================
# cut_short.sh    lane bench must fail on a transient cut short
# ==============================================================================
# Applies the deliberate test bug to a copy of the project and runs the lane
# bench on the behavioural stand-ins, whose run takes about a minute.
set -uo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
copy=$root/build/tests/cut_short
rm -rf "$copy"; mkdir -p "$copy"
cp -r "$root/spice" "$root/sim" "$root/benches" "$root/tests" "$copy/"

cd "$copy"
if ! patch -p1 --quiet <tests/faults/lane_cut_short.patch; then
    echo "cut_short: the patch does not apply"
    echo "0 passed, 1 failed"; exit 1
fi

LRX_MEAS=$root/build/meas/lrxmeas bash sim/lane_standins.sh >run.out 2>run.err
status=$?
if [ $status -ne 0 ] && grep -q "short of the stop time" run.err; then
    echo "cut_short: lane failed as it must: $(grep 'short of the stop time' run.err | head -1)"
    echo "1 passed, 0 failed"; exit 0
fi
echo "cut_short: lane exit $status without the stop-time failure"; tail -5 run.err
echo "0 passed, 1 failed"; exit 1
