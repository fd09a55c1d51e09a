#!/bin/sh
# Decimator through the stock OpenROAD flow, then timed at the slow and fast corners
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must hold ihp-sg13g2}"
export PDK=ihp-sg13g2

# OpenROAD and KLayout write settings under HOME, which CI may leave empty
if [ -z "${HOME:-}" ] || [ ! -w "$HOME" ]; then
    HOME=$work/home
    mkdir -p "$HOME"
    export HOME
fi

fail() {
    echo "flow: $*" >&2
    exit 1
}

# stock flow
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="${NUM_CORES:-2}" finish > "$work/flow.log" 2>&1 \
    || { tail -n 20 "$work/flow.log" >&2; fail "the flow stopped, see $work/flow.log"; }

results=$work/results/ihp-sg13g2/decimator/base
logs=$work/logs/ihp-sg13g2/decimator/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.json"; do
    [ -s "$file" ] || fail "no $file"
done

# detailed-route violations
violations=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
    "$logs/5_2_route.json") || fail "no violation count in $logs/5_2_route.json"
case $violations in
    ''|*[!0-9]*) fail "violation count '$violations' is not a number" ;;
esac

# one corner's Liberty at a time
lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
figures=""
for corner in slow fast; do
    case $corner in
        slow) liberty=$lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    log=$work/timing_$corner.log
    KITAD_LIBERTY=$liberty KITAD_RESULTS=$results KITAD_SDC=$root/flow/constraint.sdc \
        openroad -exit -no_init -threads "${NUM_CORES:-2}" "$root/flow/timing.tcl" > "$log" 2>&1 \
        || fail "timing at $corner failed, see $log"
    for check in setup hold; do
        value=$(sed -n "s/^${check}_slack_ns = \(-\{0,1\}[0-9][0-9]*\.[0-9]*\)\$/\1/p" "$log")
        [ "$(printf '%s\n' "$value" | grep -c .)" = 1 ] || fail "no single $check slack in $log"
        figures="$figures${corner}_${check}_slack_ns = $value
"
    done
done

echo "route_violations = $violations"
printf '%s' "$figures"
