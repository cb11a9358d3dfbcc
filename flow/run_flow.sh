#!/usr/bin/env bash
# ============================================================================
# run_flow.sh  Lane controller through ORFS and corner timing
# ============================================================================

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=${1:-${SIGNOFF_DIR:-}}
cores=${NUM_CORES:-4}

if [ -z "$run" ]; then
    echo "run_flow.sh: give the run folder, or run under signoff with SIGNOFF_DIR set" >&2
    exit 2
fi
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "run_flow.sh: FLOW_HOME does not hold the OpenROAD flow" >&2
    exit 2
fi

mkdir -p "$run"
run=$(cd "$run" && pwd)
cd "$root"
results=$run/results/asap7/lane_ctrl/base

# abc hangs with a long TMPDIR or a dumb terminal
export LANE_ROOT=$root
export TMPDIR=/tmp
export TERM=${TERM:-xterm}
[ "$TERM" = dumb ] && export TERM=xterm

orfs() {
    make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" \
        NUM_CORES="$cores" "$@"
}

orfs_variable() {
    orfs -s "print-$1" | sed -n "s/^$1: //p"
}

# One corner a session, because the flow's own two-corner session mixes the
# corners in generated latencies
corner_timing() {
    local corner=$1 stage=$2 report=$3
    local libraries
    libraries=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
    if ! LANE_CORNER=$corner LANE_STAGE=$stage LANE_RESULTS=$results LANE_LIBS=${!libraries} \
            LANE_RC=$SET_RC_TCL LANE_SDC=$root/flow/constraint.sdc \
            openroad -exit -no_splash -no_init -threads "$cores" "$root/flow/corner_timing.tcl" \
            > "$report" 2> "${report%.rpt}.err"; then
        cat "${report%.rpt}.err" >&2
        echo "run_flow.sh: $stage timing at the $corner corner failed, see $report" >&2
        exit 1
    fi
}

for variable in SLOW_LIB_FILES FAST_LIB_FILES SET_RC_TCL; do
    value=$(orfs_variable "$variable")
    if [ -z "$value" ]; then
        echo "run_flow.sh: ORFS gives no $variable" >&2
        exit 1
    fi
    printf -v "$variable" '%s' "$value"
done

start=$(date +%s)

# ----------------------------------------------------------------------------
# ORFS to global routing
# ----------------------------------------------------------------------------

if ! orfs grt > "$run/flow.log" 2>&1; then
    tail -n 40 "$run/flow.log" >&2
    echo "run_flow.sh: ORFS failed before detailed routing, see $run/flow.log" >&2
    exit 1
fi

# ----------------------------------------------------------------------------
# Slow corner on the global routes
# ----------------------------------------------------------------------------

# Where the setup slack is far below zero here, detailed routing would only
# confirm it, so the estimate is printed as the slow corner's figure and the
# run ends (flow_report.py holds the bound).
corner_timing slow global_route "$run/estimate_slow.rpt"
if ! python3 -m fesduplex.flow_report --estimate "$run" > "$run/estimate.txt"; then
    exit 1
fi
cat "$run/estimate.txt"
if grep -q '^setup_slack_slow_ns = ' "$run/estimate.txt"; then
    echo "flow_wall_s $(( $(date +%s) - start ))" > "$run/wall.txt"
    exit 0
fi

# ----------------------------------------------------------------------------
# Detailed routing and finish
# ----------------------------------------------------------------------------

if ! orfs >> "$run/flow.log" 2>&1; then
    tail -n 40 "$run/flow.log" >&2
    echo "run_flow.sh: ORFS failed, see $run/flow.log" >&2
    exit 1
fi

# ----------------------------------------------------------------------------
# Routed timing
# ----------------------------------------------------------------------------

for corner in slow fast; do
    corner_timing "$corner" route "$run/timing_$corner.rpt"
done
echo "flow_wall_s $(( $(date +%s) - start ))" > "$run/wall.txt"

python3 -m fesduplex.flow_report "$run"
