#!/usr/bin/env bash
# ============================================================================
#  flow.sh  Stock OpenROAD flow of the self-test controller
# ============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/bist/flow}
results=$work/results/ihp-sg13g2/grolen_bist/base
mkdir -p "$work"
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects" "$work"/timing_*.log

# ----------------------------------------------------------------------------
#  Liberty
# ----------------------------------------------------------------------------
# Both slow views of the kit are at 125 C, and the 1.35 V one belongs to the
# 1.5 V supply, so the slow corner is 1.08 V at 125 C. The kit has no slow
# view at -40 C. The fast corner is 1.32 V at -40 C.

kit_lib=${PDK_ROOT:?}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export SLOW_LIB_FILES=$kit_lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES=$kit_lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES=$kit_lib/sg13g2_stdcell_typ_1p20V_25C.lib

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
#  Timing and figures
# ----------------------------------------------------------------------------

timing() {
    RESULTS_DIR=$results TIMING_LIBERTY=$2 \
        openroad -no_init -no_splash -exit "$root/bist/flow_timing.tcl" > "$work/timing_$1.log" 2>&1 || {
        echo "flow.sh: timing at the $1 corner stopped, see $work/timing_$1.log" >&2
        exit 1
    }
}
timing slow "$SLOW_LIB_FILES"
timing fast "$FAST_LIB_FILES"

python3 "$root/bist/flow_figures.py" "$work"
