#!/bin/sh
# ============================================================================
# run.sh    OpenROAD flow and final timing of the sequencer
# ============================================================================
# stdout carries the three figures and nothing else. The flow's output goes to
# flow.log and the final timing's to final_timing.log in the run folder.
set -u

here=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$here")

fail() {
    echo "flow: $*" >&2
    exit 1
}

: "${FLOW_HOME:?FLOW_HOME must point to the flow directory of OpenROAD-flow-scripts}"
[ -f "$FLOW_HOME/Makefile" ] || fail "no Makefile in $FLOW_HOME"

work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work" || fail "can't create $work"
work=$(cd "$work" && pwd)

# Yosys's abc hangs on a long TMPDIR where TERM is unset or dumb
export TMPDIR=/tmp
export NUM_CORES=2

platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/gw_sequencer/base
reports=$work/reports/ihp-sg13g2/gw_sequencer/base
logs=$work/logs/ihp-sg13g2/gw_sequencer/base

# ----------------------------------------------------------------------------
# Flow, RTL to GDS
# ----------------------------------------------------------------------------
# Every run starts clean. make runs in the run folder because the final
# report drops a scratch file into its working directory.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
rm -f "$work/flow.log" "$work/final_timing.log"

start=$(date +%s)
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" FLOW_VARIANT=base \
        > "$work/flow.log" 2>&1); then
    tail -n 30 "$work/flow.log" >&2
    fail "the flow stopped, see $work/flow.log"
fi
echo "flow: RTL to GDS in $(( $(date +%s) - start )) s" >&2

for file in 6_final.odb 6_final.spef 6_final.gds; do
    [ -s "$results/$file" ] || fail "the flow made no $file"
done

# ----------------------------------------------------------------------------
# Detailed-route violations
# ----------------------------------------------------------------------------
# The router's last report lists each violation with its type. Its count must
# agree with the last total in the router's log.
drc_report=$reports/5_route_drc.rpt
[ -f "$drc_report" ] || fail "no detailed-route report $drc_report"
violations=$(grep -c -i '^ *violation type:' "$drc_report")
logged=$(sed -n 's/.*[Nn]umber of violations = *\([0-9][0-9]*\).*/\1/p' \
    "$logs/5_2_route.log" 2>/dev/null | tail -n 1)
[ -n "$logged" ] || fail "no violation total in $logs/5_2_route.log"
[ "$violations" -eq "$logged" ] \
    || fail "the route report lists $violations violations, its log $logged"

# ----------------------------------------------------------------------------
# Final timing at slow and fast
# ----------------------------------------------------------------------------
# The 5% derate is set in constraint.sdc, which the session reads and then
# checks for it
if ! GW_RESULTS=$results GW_WORK=$work GW_SDC_FILE=$here/constraint.sdc \
        GW_SLOW_LIBS=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
        GW_FAST_LIBS=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib \
        openroad -no_init -no_splash -exit -threads 2 "$here/final_timing.tcl" \
        > "$work/final_timing.log" 2>&1; then
    tail -n 30 "$work/final_timing.log" >&2
    fail "the final timing stopped, see $work/final_timing.log"
fi
grep -E '^(Error|\[ERROR)' "$work/final_timing.log" >&2 \
    && fail "the final timing reported an error"

figure() {
    sed -n "s/^$1 = \(-\{0,1\}[0-9][0-9]*\.[0-9][0-9]*\)\$/\1/p" \
        "$work/final_timing.log" | tail -n 1
}

setup_slow=$(figure setup_slack_slow_ns)
setup_fast=$(figure setup_slack_fast_ns)
hold_slow=$(figure hold_slack_slow_ns)
hold_fast=$(figure hold_slack_fast_ns)
for value in "$setup_slow" "$setup_fast" "$hold_slow" "$hold_fast"; do
    [ -n "$value" ] || fail "a slack is missing from $work/final_timing.log"
done

grep -E '^(setup|hold)_slack_|^cells |^cell_area' "$work/final_timing.log" >&2

worst() {
    awk -v a="$1" -v b="$2" 'BEGIN { printf "%.4f\n", (a + 0 < b + 0) ? a : b }'
}

echo "setup_slack_ns = $(worst "$setup_slow" "$setup_fast")"
echo "hold_slack_ns = $(worst "$hold_slow" "$hold_fast")"
echo "route_violations = $violations"

echo "flow: $(( $(date +%s) - start )) s in all; CPU time (user, system) of the script, then of its tools:" >&2
times >&2
