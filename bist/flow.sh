#!/usr/bin/env bash
# ============================================================================
#  flow.sh  Stock OpenROAD flow of the self-test controller
# ============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/bist/flow}
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/grolen_bist/base
logs=$work/logs/ihp-sg13g2/grolen_bist/base
mkdir -p "$work"
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"

# ----------------------------------------------------------------------------
#  Flow
# ----------------------------------------------------------------------------

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/bist/flow.mk" BIST_DIR="$root/bist" \
     WORK_HOME="$work" NUM_CORES=1 finish > "$work/flow.log" 2>&1 || {
    tail -20 "$work/flow.log" >&2
    echo "flow.sh: the flow stopped, see $work/flow.log" >&2
    exit 1
}

# ----------------------------------------------------------------------------
#  Figures
# ----------------------------------------------------------------------------

fail() { echo "flow.sh: $*" >&2; exit 1; }

violations=$(python3 - "$logs/5_2_route.json" <<'PY'
import json, sys
metrics = json.load(open(sys.argv[1]))
print(metrics["detailedroute__route__drc_errors"] + metrics["detailedroute__antenna__violating__nets"])
PY
) || fail "no routing violation count in $logs/5_2_route.json"
[[ $violations =~ ^[0-9]+$ ]] || fail "no routing violation count in $logs/5_2_route.json"

slack() {
    RESULTS_DIR=$results TIMING_CORNER=$1 TIMING_LIBERTY=$2 \
        openroad -no_init -no_splash -exit "$root/bist/flow_timing.tcl" > "$work/timing_$1.log" 2>&1 \
        || fail "timing at the $1 corner stopped, see $work/timing_$1.log"
    local value
    value=$(sed -n 's/^worst slack \(max\|min\) \(-\?[0-9.]\+\)$/\2/p' "$work/timing_$1.log")
    [[ $value =~ ^-?[0-9]+\.[0-9]+$ ]] || fail "no worst slack in $work/timing_$1.log"
    echo "$value"
}
setup=$(slack slow "$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib")
hold=$(slack fast "$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib")

echo "route_violations = $violations"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
