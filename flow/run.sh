#!/bin/sh
# ============================================================================
#  run.sh                  stock OpenROAD flow on the word register
# ============================================================================

set -u

root=$(pwd)
work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}/flow
: "${FLOW_HOME:?FLOW_HOME is not set}"

# Every ORFS output goes under WORK_HOME, so the platform's tree is only read.
flow() {
    make --no-print-directory -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
        LASQUAD_SDC="$root/flow/lasquad_ctrl.sdc" "$@"
}

rm -rf "$work"
mkdir -p "$work"
cd "$work" || exit 1

# ----------------------------------------------------------------------------
#  Synthesis to detailed route
# ----------------------------------------------------------------------------

if ! flow route > "$work/route.log" 2>&1; then
    tail -n 40 "$work/route.log" >&2
    echo "flow: the stock flow stopped before the routed design" >&2
    exit 1
fi

# ----------------------------------------------------------------------------
#  Violations and slack
# ----------------------------------------------------------------------------

if ! flow run RUN_SCRIPT="$root/flow/slack.tcl" RUN_LOG_NAME_STEM=slack > "$work/slack.log" 2>&1; then
    tail -n 40 "$work/slack.log" >&2
    echo "flow: the slack script failed" >&2
    exit 1
fi
grep -E "^(drc markers|nets with antenna|slow corner|fast corner)" "$work/slack.log"

status=0
for name in violations slack_slow_ns slack_fast_ns; do
    line=$(grep -E "^$name = -?[0-9.]+$" "$work/slack.log" | tail -n 1)
    if [ -z "$line" ]; then
        echo "flow: no figure $name" >&2
        status=1
    else
        echo "$line"
    fi
done
exit $status
